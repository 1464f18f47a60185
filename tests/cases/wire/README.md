# Wire fixtures

`line.ext`, `line.res.ext` and `magic.log` are generated: they are the output of `magic/extract_line.tcl` for the sky130A met1 line (`farwire extract --kit sky130A`), kept so that the parsers are tested without running Magic. `met1.toml` is a wire file as `farwire extract` writes it, and `garbled.toml` is one with a broken line.
