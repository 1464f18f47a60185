* fw_ebuf_test, a behavioural three-state buffer for farwire disable-check's unit tests.
* Z follows A while TE_B is low. The current into Z falls linearly with TE_B: pulling down
* (A=0) it reaches a tenth at 0.9 of the supply, pulling up (A=1) at 0.45 of it, so on a
* straight ramp the two disable delays follow from the ramp alone. Z's voltage plays no part.
.subckt fw_ebuf_test A TE_B VGND VPWR Z
bdown Z VGND i = 1m * max(0, 1 - v(TE_B, VGND) / 1.8) * (v(A, VGND) < 0.9 ? 1 : 0)
bup VPWR Z i = 1m * max(0, 1 - v(TE_B, VGND) / 0.9) * (v(A, VGND) < 0.9 ? 0 : 1)
.ends fw_ebuf_test
