[site]
name = "CoreSite"
width = 0.96
height = 3.78
