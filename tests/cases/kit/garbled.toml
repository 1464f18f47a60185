name = "garbled"
signoff_kit = "sky130hd"

[spice
models.tt = ["* nothing"]
