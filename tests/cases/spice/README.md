# Simulation fixtures

`rc_good.out` and `rc_failed.out` are generated: they are ngspice 45's logs of `rc_good.sp` and `rc_failed.sp`, named `.out` because `.gitignore` hides `*.log`. `rc_template.sp` is a deck template for the renderer tests. The `truncated_*.sp` templates are cut short in five ways for the renderer's check: inside a placeholder, before `.end`, inside the control block, a deck before its first dot statement, and a piece of control lines in the middle of a line that holds no placeholder. `truncated_line.sp` and `truncated_placeholder.sp` end without a newline on purpose.
