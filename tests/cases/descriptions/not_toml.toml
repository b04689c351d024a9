[cell
name = "broken"
