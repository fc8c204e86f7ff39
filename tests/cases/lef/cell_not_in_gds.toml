cell = "other"
