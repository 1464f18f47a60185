* ${name}: input ${edge} over ${slew} s, ${output} held at ${mid} V
alter @vin[pwl] = [ 0 ${from} ${start} ${from} ${end} ${to} ${stop} ${to} ]
tran ${step} ${stop} 0 ${max_step}
meas tran t_in when v(${input})=${input_level} ${input_edge}=1
meas tran i_on find i(vmid) at=${start}
let tenth = 0.1 * i_on
* fails the run where the current never falls to a tenth
meas tran t_off when i(vmid)=$&tenth cross=1 td=${start}
* The output is off once the current has fallen to a tenth. A shoulder near a tenth can make
* it cross three times, and the first or the last crossing would jump by picoseconds as the slew
* moves across it, so the time off is the ramp's start plus the time the current spends above a
* tenth after it, between samples by linear interpolation. Where the current falls through a
* tenth once, that is the crossing.
let share = i(vmid) / i_on - 0.1
let n = length(share)
let a = share[0, n - 2]
let b = share[1, n - 1]
let at = time
let dt = at[1, n - 1] - at[0, n - 2]
let after = at[0, n - 2] ge ${start}
let above = after * dt * ((a + abs(a)) + (b + abs(b))) / (2 * (abs(a) + abs(b)) + 1e-30)
let delay = ${start} + mean(above) * (n - 1) - t_in
* below a tenth at the end of the run: negative
let end_share = share[n - 1]
echo "farwire: d${name} = $&delay"
echo "farwire: e${name} = $&end_share"
destroy all
