[site]
name = "CoreSite"
width = 0.48
