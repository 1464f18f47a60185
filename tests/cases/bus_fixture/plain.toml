[[cell]]
name = "cell_plain"
fixture = "cfixture Y 0 -3f"
