[[cell]]
name = "cell_bus"
fixture = "cfixture Z 0 -2.9969f"
