[[cell]]
name = "cell_gone"
fixture = "cfixture Z 0 -3f"
