[[cell]]
name = "cell_bus"
fixture = "rfixture Z 0 3k"
