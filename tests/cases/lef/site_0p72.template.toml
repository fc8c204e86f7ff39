[site]
name = "WideSite"
width = 0.72
height = 3.78
