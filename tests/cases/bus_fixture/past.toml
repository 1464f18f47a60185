[[cell]]
name = "cell_bus"
fixture = "cfixture Z 0 -3.0031f"
