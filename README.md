# Farwire

Farwire characterises wire-driver lanes: a driver, the long line it drives and the pin at the far end. Generic characterisers lump the line into one load capacitance, so their tables say that a bigger driver is always faster. Once the line's resistance rivals the driver's on-resistance that is false, and delay has a minimum in gate width. Farwire measures that minimum with its own ngspice runs and fits the delay model of the ring-oscillator study "Characterization of the Dependence of Interconnect Line-Induced Delay Time on Gate Width in 0.18 um CMOS Technology" (section III):

    tauD = C0 + C1 L^2 + C2 L / WG + C3 L WG,    WG,opt = sqrt(C2 / C3)

C0 is the intrinsic stage delay, which the study's equation (1) leaves out. On our kits the study's single C1 is not enough: the per-width L^2 coefficient alpha falls with WG (16% between 2 and 30 um at 1.62 V on sky130A), because the far-end slew of a long line slows the next stage by an amount that depends on that stage's width. The optimum then moves to wider drivers on longer lines. We fit alpha against width as well, and the model that our gates judge is

    alpha(WG) = C1' + C4 / WG + C5 WG
    tauD = C0 + alpha(WG) L^2 + C2 L / WG + C3 L WG,    WG,opt(L) = sqrt((C2 + C4 L) / (C3 + C5 L))

It reduces to the study's form when C4 and C5 vanish. The study's C1 (the mean of alpha) and sqrt(C2/C3) are still reported beside it, with their errors.

## Running it

Two commands do everything on a fresh Debian machine, as root (they install the Debian packages they need first):

    make run      # the main job: farwire all runs/ci.toml
    make test     # the main job, unit tests, then signoff run on the studies and the sky130A libraries

`make run` extracts the line on both kits, checks the ladder, runs the study at the three supplies of each kit and characterises the sky130A sample library and bus sample library at tt_025C_1v80. It writes `build/KIT/wire/`, `build/KIT/ladder/`, `build/KIT/study/CORNER/` (constants, every checked point, the table in the form of the study's Table 2, and the two plots), `build/sky130A/ci_bus/` (the three-state cells) and `build/sky130A/ci/` (the Liberty file under `lib/CORNER/`, the netlist of every cell that signoff simulates under `netlists/CORNER/`, and a Verilog model of each cell under `verilog/`). Single stages run as verbs, for example `build/cmake/farwire study --kit ihp-sg13g2 --corner typ_1p08V_25C` or `build/cmake/farwire char --kit sky130A --corner tt_025C_1v80 --cells sky130_fd_sc_hd__inv_2`. `farwire all runs/release.toml` characterises the whole sky130A library at the three release corners, which takes hours.

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45, Magic, OpenSTA, Yosys, Icarus and gnuplot. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands on `signoff/pending`, the list of unmet items, which CI prints.

`.ci/run` prints the list of unmet items, checks that no accuracy gate stands on it, and runs `make test` with the time of each stage. `make test` runs the unit tests and then the four signoff configurations side by side (`make -k -j 4`), each in its own `build/signoff/NAME/`. Every configuration runs to its end and prints its stage time, and any that fails fails the test. `signoff/sky130_bus.toml` ends SIGNOFF OPEN, because signoff's logic check of the bus cells stands on the list of unmet items, and every other configuration ends SIGNOFF PASS. On a clean clone with an empty HOME and cold caches CI took these times on 2026-12-23:

| cores | commit | total | build | `make run` | unit tests | sky130_study | ihp_study | sky130 | sky130_bus |
|---|---|---|---|---|---|---|---|---|---|
| 2 (`taskset -c 0,1`) | 9a5e3fc | 29.9 min | 209 s | 939 s | 44 s | 74 s | 91 s | 396 s | 598 s |
| 8 | 9a5e3fc | 13.6 min | 53 s | 257 s | 16 s | 41 s | 38 s | 89 s | 490 s |
| 2 (`taskset -c 0,1`) | 4f52689 | 32.9 min | 265 s | 977 s | 43 s | 103 s | 101 s | 489 s | 688 s |
| 6 (`taskset -c 2-7`) | 4f52689 | 17.3 min | 96 s | 402 s | 16 s | 51 s | 49 s | 129 s | 521 s |
| 2 (`taskset -c 0,1`) | 29c432a | 34.6 min | 239 s | 1086 s | 48 s | 111 s | 107 s | 477 s | 716 s |
| 8 | d34df3e | 15.6 min | 54 s | 276 s | 16 s | 54 s | 51 s | 122 s | 590 s |
| 2 (`taskset -c 0,1`) | f6bce1e | 35.9 min | 206 s | 952 s | 180 s | 103 s | 100 s | 532 s | 813 s |

The four signoff stages overlap, so their times do not add up. The bus library's power (disable energy over the grid, hidden power at both bus levels and leakage in every state) took the bus sample's part of `make run` to 130 s on 2 cores, and its v i bench and lane power bench lengthen the bus configuration. With 14 minutes for the ihp-sg13g2 libraries the 2-core total is 48.6 minutes, under the 55 that the bus lane's power may use. During the first 12 minutes of the 29c432a run the other six cores ran the release libraries, and d34df3e differs from it only in `signoff/pending` and the documents. The f6bce1e run had the machine to itself. Its disable tables have their own slew index at a step of at most 1 ps, which takes the bus sample's part of `make run` to 151 s, and the bus configuration's check between slews takes about 100 s more. With the 14 minutes for ihp-sg13g2 that run comes to 49.9 minutes. The bus configuration takes longest because signoff's logic check fails on both of its cells after about 8 minutes. The 4f52689 runs went at the same time on separate cores, so they slowed each other. That commit adds comments, tests, the reading of ngspice's log and one helper that two of our checks share, and its decks differ from 9a5e3fc only in one comment of the ring deck.

### CI's cost

CI must end within 60 minutes on a 2-core machine, and we keep it under 50 with room for the ihp-sg13g2 sample and bus sample, which will cost about 14 minutes at their sky130A cost (8 of them signoff's failing logic check holding both cores). `farwire all` ends with the wall and CPU time of each part of the run list. These are the 2-core parts of `make run` before the repairs (commit 5ebeb46, which only adds that print to fb3e1dd) and after them (9a5e3fc), with the signoff stages. Both runs shared the machine with other work on the remaining cores.

| part | 5ebeb46 | 9a5e3fc |
|---|---|---|
| build | 194 s | 209 s |
| extraction and ladder, both kits | 1 s | 1 s |
| sky130A study, 1.80 / 1.62 / 1.98 V | 98 / 90 / 94 s | 49 / 52 / 56 s |
| ihp-sg13g2 study, 1.20 / 1.08 / 1.32 V | 186 / 187 / 189 s | 117 / 118 / 116 s |
| sky130A ci library (624 and 198 ngspice processes) | 405 s | 351 s |
| sky130A ci_bus library (234 and 65 processes) | 92 s | 79 s |
| unit tests | 47 s | 44 s |
| signoff sky130_study / ihp_study / sky130 / sky130_bus | 308 / 16 / 206 / 476 s, in series | 74 / 91 / 396 / 598 s, side by side |
| `make test` | 2590 s (43.2 min) | 1791 s (29.9 min) |

With 14 minutes added for the ihp-sg13g2 libraries, the 2-core total is 43.9 minutes, and 46.9 minutes in the slower run of 4f52689. In the ci library the grid's rounds take 95% of the CPU. Between the two runs pin capacitance went from 11.5 to 5.2 s of CPU, the index pass stayed at 6 to 7 s and the rounds went from 766 to 665 s.

| change | what it saves | judged figures afterwards |
|---|---|---|
| Each ring transient stops at the probe's fifth rise by ngspice's `autostop`. The step limit still follows the estimated stop time. | about half the study's CPU (the stop-time estimate ran up to 4 times too long on ihp-sg13g2) | Every point, constant and gate figure of the study is byte-identical (sky130A at 1.80 V and ihp-sg13g2 at 1.20 V by a direct comparison, every supply in signoff's fit_error, wopt_error and c1_hand). |
| A fault's build ran under signoff's `LC_CTYPE=C.UTF-8`, which ccache hashes into its keys, so the first configuration's faults rebuilt everything. The fault build and the main build now both run without a locale. | 305 to 59 s of sky130_study's faults on 2 cores | none, the same binaries |
| The signoff configurations run side by side. | 1006 to about 600 s of signoff on 2 cores. On 8 the other three configurations (168 s) finish inside the bus configuration's 490 s | none |
| The grid's passes gather whole slew rows of one arc and state into decks of at least 24 points. | 0.2 s of CPU a process for loading the sky130A models (624 to 198 processes in the ci library) | fw_invw10's library is identical to its written digits with 1 and with 24 points a deck. |
| One pin capacitance deck a cell for its inputs, one a three-state cell for C_Z in every floating state. Input transients end with the ramp, at a step limit of a 250th of the ramp, and C_Z at a 400th of its settling time (was a 2000th). | pin capacitance CPU of `scripts/bench-char` from 8.9 to 11.2 s down to 3.6 to 4.0 s | Pin capacitances moved by 0.07% at most (ebufn_2's C_Z rise, 3.17517 to 3.17305 fF). Bus figures moved: kit median 15.372 to 15.364% (bound 25%), cz_second_deck 2.903 to 2.858% (5%), inputs_second_deck 0.435 to 0.427% (5%), lane_cz_by_hand 0.045 to 0.052% (1%), two_lane_bus 4.691 to 4.695% (5%). The plain kit median (9.109%) and the v i figures did not move, and arcs passed 108 of 108 and 36 of 36. |
| toml++ is compiled once instead of in every file that reads TOML. | about 4 s of compile a file, for 10 files | none |

No cell, corner, check or spec row was dropped and no tolerance changed, so the CI sample keeps all its cells. The CPU figures of a 2-core run are higher than the same runs on 8 cores (the ihp-sg13g2 study at 1.20 V took 228 s of CPU on 2 cores and 203 s on 8), so the machine's other load counts in these tables.

`scripts/bench-char` (inv_2 on a 7 by 7 grid, cold cache) ran three times at commit 2280505 and at d34ce03 in one session on this 8-core machine:

| commit | pin capacitance pass | whole run |
|---|---|---|
| 2280505 | 14 processes, 28 transients, 8.9 to 11.2 s CPU | 38 processes, 21.3 to 24.6 s CPU |
| d34ce03 | 11 processes, 32 transients, 3.6 to 4.0 s CPU | 30 processes, 13.6 to 16.2 s CPU |

The pin capacitance pass at d34ce03 also measures C_Z of the longest bus lane, which came after 2280505. The index pass (16 processes, about 7 s) is now the largest part of this benchmark.

## How a study runs

| step | verb | what happens |
|---|---|---|
| extraction | `farwire extract --kit sky130A` | Magic paints a straight line on the kit's routing layer (met1 on sky130A, Metal1 on ihp-sg13g2), 1000 um at minimum width, and extracts it with the kit's technology. R' and C' are held against sheet resistance over width (2%) and the single-line formula of "Experimental Characterization-Based Signal Integrity Verification of Sub-Micron VLSI Interconnects", section III, equation 10 (30%). |
| ladder | `farwire ladder --kit sky130A` | The 10-segment pi ladder that the serpentine decks use is summed and simulated against ngspice's uniform RC line of the same totals, and its resistance at 100 C against the kit's tc1 and tc2. |
| study | `farwire study --kit sky130A --corner C` | Five-stage rings of own inverters with comb and serpentine loads, fit, gates, table and plots. |

Each own inverter is WG separate 1 um NMOS fingers and WG separate 2 um PMOS fingers, so every width sits in one model bin. On sky130A these are sky130_fd_pr__nfet_01v8 and __pfet_01v8 at L = 0.15 um, on ihp-sg13g2 sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um. The ihp-sg13g2 device models are OSDI files that the kit's `.spiceinit` loads, so every ihp-sg13g2 run folder holds a copy of it and ngspice runs with `PDK=ihp-sg13g2`. The cache key covers that `.spiceinit` and every OSDI file it loads. Because alterparam cannot change an instance count, each deck holds one width and sweeps the lengths (0.96 to 2.88 mm) with alterparam and reset, one ring per transient. tauD is the ring period over 2N, measured over three periods after the first rise. Each transient stops at that fifth rise (ngspice's `autostop`), so its stop time is only a bound, set from a rough estimate of the stage delay.

| set | widths (um) | lengths (mm) | used for |
|---|---|---|---|
| comb | 1, 2, 5, 10, 30 | 0.96, 1.92, 2.88 | C2 from the slopes |
| serpentine, fit | 1, 2, 5, 10, 30 | 0.96, 1.92, 2.88 | alpha, beta, gamma, then C1, C3, C0, and C1', C4, C5 from alpha against width |
| serpentine, unseen lengths | 1, 2, 5, 10, 30 | 1.44, 2.40 | fitted tauD within max(5%, 2 ps) |
| serpentine, unseen widths | 3, 7, 15, 20 | all five | fitted tauD within max(5%, 2 ps) |
| dense sweep | 4 to 30 in 1 um steps | 1.44, 2.40 | WG,opt(L) within 5% of the sweep minimum, model delay at WG,opt(L) within max(5%, 2 ps) |

The sweep runs only at held-out lengths, and the kit loader refuses a sweep length that is not one. The sweep minimum is the least-squares fit of a + b/WG + c WG to every sweep point within 10% of the lowest delay. The study prints `fit_error_of_bound` (worst error over its bound) and `wopt_error_pct` (worst error of WG,opt(L) over the sweep lengths), which the spec rows of `signoff/sky130_study.toml` and `signoff/ihp_study.toml` judge. Both are accuracy gates, so neither may stand on `signoff/pending`, and `scripts/check-pending` fails CI if one does.

The reports in `doc/reports/` are generated by `scripts/study-reports` (which runs `farwire report`) from the last whole signoff runs of the two study configurations, on a committed tree.

Every deck is rendered from a template in `decks/` and runs in its own folder under `build/`, one ngspice process with one thread each, as many at once as there are cores (`--jobs N`). On SIGINT or SIGTERM farwire kills every ngspice run it started, caches none of them, prints one line saying what it stopped and exits with 128 plus the signal number. A rerun finishes from the cache. Results are cached in `build/cache/` under the SHA-256 of the deck and of every file it includes, followed recursively, so a changed model file misses. A failed run or measurement is an error that names its deck, and nothing of it is cached. A failure before ngspice starts, such as a run folder that cannot be made, is one line with its path and reason. A cache entry that does not parse is a warning, and the deck is simulated again. A verb exits non-zero only when it cannot measure. A figure outside its bound is printed, and its spec row gives the verdict.

## The Liberty library

`farwire char` writes one Liberty file per kit and corner. It holds three kinds of cell.

| kind | cells (sky130A) | simulated from | output pin |
|---|---|---|---|
| kit driver | sky130_fd_sc_hd__inv_2, __mux2_4, __ebufn_2 (__buf_16 is left out, see below) | the kit's SPICE subckt as shipped | the cell's own |
| own inverter | fw_invw2, 5, 10, 15, 30 (N um of 1 um NMOS and 2 um PMOS fingers) | our netlist from the kit's MOS devices | Y |
| lane | fw_DRIVER_LOADLLLL, for example fw_mux2_4_serp2880 or fw_invw10_comb0960 | the driver, the comb or 10-segment serpentine line and nothing else | at the far end of the line |

Own inverters and lanes are marked `dont_use`, so synthesis never picks them. Every table is input transition by output load. The slew index runs from the kit's fastest slew (10 ps) to 1.1 times the slowest far-end slew of all the kit's lanes, rounded up to two digits and read at 1.5 ns input and each lane's largest load. On sky130A the bus lane fw_ebufn_2_serp2880 at the far end of a two-lane bus is the slowest (7.66 ns at tt_025C_1v80), so every sky130A library's slew index tops out at 8.5 ns, the bus lanes' own and the plain cells' alike. For one driver that slew grows with the line's length, and the serpentine's far end is slower than the comb's of the same length, so the index pass simulates only the longest serpentine lane of each driver, in every arc and side state. A plain cell's load index reaches the largest total load of its lanes (the longest line plus the largest pin load), and a lane's load index is the far-end pin load only. The input is a straight ramp whose time between the kit's slew thresholds equals the index value, and delay and slew use the thresholds of the kit's shipped header, which is the only part of that file we read. Where side inputs matter (mux2_4), each arc holds the slowest side state its function allows, and S to X has an arc of each sense. Pin capacitance is the charge the input source delivers over a 2.5 ns ramp, over the swing, for each edge. It is measured on the inputs of every driver, whichever cells are asked for, because any of them can set the top of the lanes' load index. One deck holds every input of a cell, each measured with the others held at its state, and its transients end with the ramp.

Tables start on an 8 by 8 grid. The characteriser simulates the centre of every interval and splits an interval whose bilinear value misses by more than 4% or 1.6 ps. The second differences of the neighbouring grid points say which index the miss comes from, and only that one is split where one explains it. A cell whose centres still miss after 6 rounds, or whose next grid would pass 32 points, is left out of the library. A disable delay does not depend on the load, so a three-state cell's disable tables have a slew index of their own. It starts from the cell's slew index and is refined in rounds of its own, under the same limits of 6 rounds and 32 points. Every interval whose centre misses the mean of its ends by more than 4% of the smallest magnitude among its ends and centre, or 1.6 ps, is split. The smallest magnitude is taken because a disable delay can pass through zero inside an interval, where a bound of 4% of the centre's value would let the points near zero miss. A failed run stops with an error that names its deck, and nothing is ever filled in. With `--no-refine` the first grid is the table and no centre is simulated, so the worst centre is reported as not measured.

sky130_fd_sc_hd__buf_16 and its six lanes are left out of every library for now. Its plain netlist reads 29.2% below the kit's tables, against 25% for plain netlists, because the kit layout runs its output and internal node in li1 to a pin at the cell's edge. A driver's `left_out` key in the kit file holds such a reason with its measured figure, and the characteriser then simulates neither the driver nor its lanes for the library. They come back when the kit drivers are characterised on their extracted layout.

### Three-state cells

The kit's sky130_fd_sc_hd__ebufn_2 and its lanes fw_ebufn_2_{comb,serp}{0960,1920,2880} go into a Liberty file of their own, `farwire_sky130A_bus_CORNER.lib` (the `bus` library of `runs/release.toml`; the CI sample of two of them is `ci_bus` in `runs/ci.toml`). Each has output Z with `three_state : "(TE_B)"`, a data arc from A (positive_unate, measured with TE_B low), an enable arc from TE_B (`three_state_enable`, negative_unate, cell_rise for Z to 1 and cell_fall for Z to 0) and a disable arc (`three_state_disable`, cell_rise for 0 to Z and cell_fall for 1 to Z). The Verilog model is `assign Z = (TE_B) ? 1'bz : (A);` with a six-delay specify path for TE_B.

Every three-state table is indexed by the net total that OpenSTA computes, C_Z plus the load outside the cell, and each point is simulated with the index less C_Z outside the cell. We chose this because OpenSTA adds every pin's capacitance on a net to the load it looks up, the driver's own output included. A sky130A ebufn_2 driving one inv_2 is looked up at 7.0 fF with the kit's Liberty, the inverter's 4.3 fF plus 2.754 fF of the ebufn_2's own Z. A table that put the whole index outside the cell would count C_Z twice, and for a bus lane, whose Z carries the line (247.2 fF at 2.88 mm), that is wrong by about 2 ns. C_Z is the charge into Z over the swing with the driver off, taken over a 2.5 ns ramp and integrated until the line has settled, in every state that leaves Z floating, and the larger state is kept for each edge. Where the two edges agree within 2% their mean is written, otherwise each edge keeps its own value and each edge's tables are offset by it. In the bus library that `farwire char --name bus` wrote at tt_025C_1v80 at commit 233f8c5, the kit's ebufn_2 reads 3.175 fF rising and 3.022 fF falling on its plain netlist (5% apart), and fw_ebufn_2_serp2880 reads 247.24 fF on both edges. The index runs from C_Z plus the smallest outside load (1 fF), so no point asks for a negative load outside, to C_Z plus the largest, which is set by the bus described below.

An enable arc is measured as signoff's arcs check measures it: Z starts at the other rail. The operating point leaves Z floating, then a conductance pulls it to that rail (a time constant of 100 ps on the load, 1 mS at the least) for 1.5 ns and ten Elmore time constants of a lane's line, and lets it go 70 ps before the TE_B ramp starts. The internal node between the stacked output devices then starts where signoff's does, and a lane's whole line sits at the rail. The tables therefore hold a net that another driver switched to that rail 1.5 ns before the edge. That node follows Z slowly, so a net that sat at the rail longer, such as an idle bus, enables later, and one switched just before the edge enables sooner. The difference is largest at slow TE_B edges and light loads. Delay and slew then use the header's thresholds, as for a data arc. signoff does not simulate disable arcs, so their measurement is ours. Z is held at mid-swing by a voltage source, where the output stage drives its full current. The disable delay runs from TE_B's crossing of the header's input threshold until the current into the held Z pin (the driver's output on sky130_fd_sc_hd__ebufn_2, the far end of the line on a lane) has fallen to a tenth of its value before the edge. That moment is taken as the ramp's start plus the time the current spends above a tenth after it, between samples by linear interpolation. Where the current falls through a tenth once, this is the crossing. On ebufn_2's 1 to Z at tt_025C_1v80, a shoulder in the current at a tenth makes it cross three times over less than a picosecond of TE_B slew near 33 ps. There the first and the last crossing each jump by about 4 ps, which no table can interpolate, while the time above a tenth falls steeply but continuously between them (about 5 ps per ps of slew). Where the shoulder lies depends on the simulator's tolerance, so the disable decks run at a reltol of 1e-5 and a step of at most 1 ps. A run whose current ends above a tenth fails. The delay does not depend on the load, so one transient per slew and side state fills a row, and slow edges give negative delays because the output stage turns off before TE_B reaches its threshold. On a lane the current is read at the far end, so the delay holds the line draining into the held node after the driver has turned off (0 to Z at 10 ps: 676.5 ps on fw_ebufn_2_serp2880 against 29.5 ps on ebufn_2 alone, in the same library). The output floats, so a disable arc has no transition of its own. The kit writes zeros there, but OpenSTA takes the least slew of every arc into a pin for its min paths, and a zero would make every min path behind Z too fast, so a disable arc is written with the transition tables of its enable arc.

A bus lane is made to share its net, so its tables must reach the other lanes on that net. The kit file's `bus_lanes` (2 on sky130A) says how many lanes one net holds. A bus lane's largest outside load is then `bus_lanes - 1` times the C_Z of the kit's longest bus lane, plus the 150 fF of pins that every lane's index allows, rounded up to two digits. The kit ebufn_2's largest outside load is `bus_lanes` times the longest line plus its own C_Z, plus the same pins, since its net in the driver plus SPEF form carries every lane's line. The C_Z of the longest serpentine bus lane is measured in the pin capacitance pass whichever cells are asked for. In the CI bus sample at tt_025C_1v80 this gives:

| cell | C_Z (fF) | largest outside load (fF) | `max_capacitance` (fF) |
|---|---:|---:|---:|
| sky130_fd_sc_hd__ebufn_2 | 3.175 rising, 3.022 falling | 650 | 653.0 |
| fw_ebufn_2_serp2880 | 247.24 | 400 | 647.2 |

The models therefore cover a bus of two lanes of any of the kit's lengths with 150 fF of pins on the net (two 2.88 mm lanes and one inv_2 put 499 fF on it, a 0.96 mm lane beside a 2.88 mm one 482 fF), or one line of the longest length with up to four kit drivers and those pins, in the driver plus SPEF form. A larger bus is past `max_capacitance`, which every output carries so that OpenSTA reports such a net instead of extrapolating without a word.

The slew index follows, because a lane at the far end of a full bus is slower. It rose from 5.1 to 8.5 ns at tt_025C_1v80, and the grids of the kit cells needed more points to hold the centre check at the slowest edges. sky130_fd_sc_hd__inv_2 grew from 19 by 21 to 22 by 25 points, past the 24 at which a cell was left out before, so an index may now grow to 32 points. The CI sample of `farwire all runs/ci.toml` went from 5556 to 8784 transients and the bus sample from 1534 to 2260, against the runs of commit 2280505 (8 cores, cold cache). With `farwire char` on the cells that `runs/release.toml` lists, the release library at tt_025C_1v80 went from 25690 to 32194 transients (2349 decks, 597 s on 6 jobs with a cold cache) and the bus library held 4640. With its power tables and the disable tables' own slew index the bus library holds 6326 transients at commit 1f1b66c.

The kit cells of these libraries keep the kit's names, because signoff compares them with the kit's tables by name. Read a farwire library in place of the kit's library for those cells, never beside it. Given both, OpenSTA names one library in its reports and times with the other, without a warning.

`signoff/sky130_bus.toml` judges the bus sample (ebufn_2 and fw_ebufn_2_serp2880) with a fixture of -C_Z on Z, the mean of the two written edges. We tried the fixture on signoff's logic, liberty, arcs and reference items first. The arcs pass (enable arcs from the other rail included), and so do its capacitance items on A and TE_B, which it compares within a factor of 1.35, so no `differs` is set. signoff compares no output's capacitance, and its logic check cannot run with the fixture (below). Our own benches cover what that leaves out:

| bench | what it checks | spec rows |
|---|---|---|
| `farwire cap-check` | Z with the driver off, A and TE_B of every three-state cell in a second deck, against the written values, and a lane's C_Z against C'L plus its driver's C_Z | `cz_second_deck`, `inputs_second_deck` (5%), `lane_cz_by_hand` (1%) |
| `farwire disable-check` | both edges of a disable arc in a second deck against the written entries: ebufn_2 at the index's first slew, fw_ebufn_2_serp2880 at its top slew | `disable_second_deck` (2% or 1 ps) |
| `farwire disable-check` between slews | both edges of both cells' disable arcs in the same second deck at 0.3, 0.4, 0.5, 0.6 and 0.7 of every slew interval, against the table's linear value there | `disable_between_slews` (the specification's 5% or 2 ps of the measured delay) |
| `farwire logic-check` | the transistors in every input state against the written function, three_state and Verilog model, in place of signoff's logic check | `bus_logic_liberty`, `bus_logic_verilog`, `bus_logic_states` |
| `scripts/bench-map --design tribus4` | Yosys maps a tri-state bus with each enable on TE_B | `bus_unmapped_cells`, `bus_mapped_cells`, `bus_enables_on_te_b` |
| `scripts/bench-two-lane-bus` | OpenSTA's A to Z delay of fw_ebufn_2_serp2880 on a two-lane net against ngspice on the same net, and OpenSTA's max_capacitance violations there | `two_lane_bus` (5%), `two_lane_bus_max_cap` (0) |

`farwire disable-check --kit KIT --corner NAME --library DIR --deck F --points CELL:first|top|between,... [--header F] --out DIR` holds the disable arcs to a deck written apart from the characteriser's, `tests/cases/disable/disable.sp`. It shares no deck text, ramp or measurement code with `decks/disable.sp`. It builds each TE_B ramp itself from the written header's slew thresholds and `slew_derate_from_library` (the index value times the derate between the thresholds). ngspice only writes the waveforms of TE_B and of the current into the held Z pin with `wrdata`, and the verb reads them: TE_B's crossing of the input threshold by linear interpolation, then the ramp's start plus the time the current spends above a tenth of its value there, also by linear interpolation between samples. Each `--points` cell is measured on both edges at the first or the top slew of its disable index, or at 0.3, 0.4, 0.5, 0.6 and 0.7 of every interval of that index (`between`). The bus configuration takes ebufn_2 at the first slew and fw_ebufn_2_serp2880 at the top one, where the two edges of each lie far more than the bound apart, so a swapped edge or a doubled delay fails. Each point at a slew of the index is held to every load column of its written row within the larger of 2% and 1 ps. A point between two slews is held to every load column of the table's value there, linear in the slew between its two rows as OpenSTA reads it, within the larger of 5% of the measured delay and 2 ps, the specification's bound for points that the characteriser never saw. The second run of the verb in the bus configuration takes both cells between every pair of slews. The verb prints `disable_error_of_bound`, the worst |measured - written| over its bound, `disable_points` and `disable_points_outside_bound`, and each point's measured and written delay in ps at a slew of the index (`CELL_0_to_z_measured_ps`, `CELL_0_to_z_written_ps` and the same for `1_to_z`). A missing cell, disable group, table, deck or netlist, a garbled Liberty, a failed ngspice run and a waveform with no current before the edge, no fall to a tenth or a current above a tenth at its end each stop the verb with an error, so the bench fails. `DIR/disable_check.toml` holds every point with its crossing, current and tenth, and the decks run under `DIR/runs`. The Liberty report sets our disable tables of ebufn_2 beside the kit's shipped ones, which it reads from the kit's Liberty with our Liberty reader for that comparison only, signed and per edge, with the two definitions: ours by the current into the held Z pin, the kit's by a move of Z on a load.

The second deck of `cap-check` biases the pin with a DC source stepped from 0 to VDD in 5 mV steps, reads C(v) from one AC point at 1 MHz on each step and integrates it over the swing. It shares nothing with the transient ramp of the characteriser, so an error in either shows against the other. signoff's logic check cannot run on the bus cells. It loads Z with 2 fF beside the fixture, which is less than C_Z, so the net load outside the cell is negative (-1.1 fF on ebufn_2, -245 fF at the lane's far end), ngspice diverges and stops with "Timestep too small", and the check takes most of the configuration's CI time to fail (see Running it). That item stands on `signoff/pending` with a reason starting with "tool:". The planted fault `ebufn_enable_inverted` writes the three-state condition the other way round and fails `bus_logic_liberty`.

The two-lane bench (`sh scripts/bench-two-lane-bus [BUS_DIR [PLAIN_DIR]]`, by default `build/sky130A/ci_bus` and `build/sky130A/ci`) puts two fw_ebufn_2_serp2880 lanes, lane0 and lane1, on one net with the A input of sky130_fd_sc_hd__inv_2. lane1's driver is off (TE_B high, A held low) and lane0's A gets a straight ramp of 0.2 ns between the slew thresholds. `sta/two_lane_bus.tcl` reads the bus library and the plain library, takes each cell from its own, and prints lane0's A to Z delay on each edge, the capacitance it puts on the net, and the max_capacitance violations it reports. `farwire two-lane-bus` reads those lines (any other line, an OpenSTA warning among them, fails it), then simulates the same net on signoff's header. Both lanes are instanced from the lane's written netlist with their Z joined, so the second lane's line and its off driver hang on the net. The ramp and the thresholds are the characteriser's, from the bus library's header. It prints `two_lane_bus_error_pct` (|STA - ngspice| / ngspice of the worse edge), `sta_rise_ns`, `sta_fall_ns`, `spice_rise_ns`, `spice_fall_ns`, `net_load_fF` and `max_cap_violations`. A table entry at the net total is simulated with the rest of the net as one capacitor on Z. On this net that capacitor reads slower than the real one, most of whose 247 fF sits behind the second lane's 2.57 kohm line: by 1.8% rising and 4.9% falling of the ngspice delay at the net total (`TwoLaneDeck.NgspiceAgainstTheArcDeckAtTheNetTotal`).

### Output folder

A run writes its corner's result into a staging folder and swaps it in only when every cell has been measured, so the folder never holds half a result.

| path | holds |
|---|---|
| `lib/CORNER/farwire_KIT_NAME_CORNER.lib` | the library |
| `netlists/CORNER/CELL.sp` | the netlist that each written cell was simulated from |
| `verilog/CELL.v` | a model of each written cell, with a specify block at the delays of the last corner written |
| `char_CORNER.toml` | the run's summary: `status`, index ranges, counts, each cell's grid, worst centre and `left_out` reason, and each pass's figures |
| `earlier/CORNER/` | the result that a failed run moved aside |

Netlists and models of cells that no finished result of the folder holds are removed, so a cell that a rerun leaves out leaves no file behind. A run that leaves some cells out writes the others, exits 0 and lists every cell it left out with its reason and measured miss, on stderr and in the summary. A run that would write no cell fails. When a run fails (a failed ngspice run, an unparsed result, no cell written, or a stop), the corner's earlier result is moved whole into `earlier/CORNER/`, and `char_CORNER.toml` says `status = "failed"` with the error. Nothing of the earlier result is lost, and nothing of it stands where a current result would. The next finished run replaces both.

`signoff/sky130.toml` judges the CI sample (logic, liberty, arcs, the kit-table median of 25% for plain netlists) and runs the mapping bench and the two power benches below, in which Yosys maps `synth/bus4.v` onto the written library by function (`scripts/bench-map`). `scripts/bench-char` times inv_2 on a 7 by 7 grid without refinement and with a cold cache, to set beside other characterisers on the same work. The reports in `doc/reports/liberty_*.md` are generated by `farwire report-liberty` and name their runs.

The bus libraries hold only three-state cells, so the mapping bench takes the three-state bus `synth/tribus4.v` for them with `scripts/bench-map --design tribus4 LIBERTY`. Its four drivers share one net, and each has its own data input `d` and active-low enable `oe_n`. Yosys's `tribuf` makes each driver a `$_TBUF_`, and the bench maps it onto the smallest usable cell whose single output has a `three_state` of one input (or its inverse) and a function of the other input. An enable pin that turns the output off while high, such as TE_B of sky130_fd_sc_hd__ebufn_2, gets the enable through an inverter, which `opt_expr` cancels against the one `tribuf` puts after `oe_n`. A cell with an active-high enable takes that inverter as a cell of its own, and where the library has no inverter it is counted as unmapped. A library on which no cell of the design maps fails the bench, as it does for bus4.

| figure | counts |
|---|---|
| `unmapped_cells` | Yosys gates left after mapping |
| `mapped_cells` | library cells after mapping |
| `three_state_drivers` | `$_TBUF_` drivers of the design after synthesis (4 for tribus4) |
| `enables_on_three_state_pin` | mapped drivers whose enable pin `oe_n` drives with no cell between |

### Logic check

signoff's own logic check cannot run on three-state cells such as sky130_fd_sc_hd__ebufn_2 and its lanes, whose configuration puts a capacitor of -C_Z on the output (see Three-state cells). `farwire logic-check --kit KIT --corner NAME --library DIR [--header F] --out DIR` stands in for it on any written library, plain cells included. For every cell and every state of its inputs it solves two DC operating points of the written netlist, with each output pulled through 1 Mohm to VDD and then to ground. An output is driven to 1 or 0 when both points lie within 10% of VDD of that rail, and floating when each lies that close to its own pull. Anything else is an error that names the cell and state.

The pull is chosen so that both cases keep a wide margin. On sky130A at tt_025C_1v80 the ebufn_2 drives about 4.3 kohm pulling up and 1.4 kohm pulling down, so even behind the lane's 2.6 kohm line an on driver moves the output by 0.7% of the swing. An off driver leaks about 10 pA, and it would take 180 nA to move the output by 10%.

Each state is then held against the written Liberty (the output floats where `three_state` holds, otherwise it follows `function`, so a plain output is never expected to float) and against the written Verilog model, which Icarus runs for 1 us per state. The verb prints three figures.

| figure | counts |
|---|---|
| `liberty_disagreements` | states in which an output of the transistors differs from the Liberty |
| `verilog_disagreements` | states in which an output differs from the Verilog model (an x always differs) |
| `states_checked` | every state of every cell, so that a run that checked nothing shows |

A disagreement is a figure for the spec row to judge. A missing netlist or model, a garbled Liberty, an operating point that does not converge, an Icarus failure or an unparsed line of its output fails the verb. The decks run under `--out DIR/runs` and the cache like every other deck, Icarus runs in `DIR/verilog/CELL/`, and `DIR/logic_check.toml` holds the figures and both voltages of every output in every state.

`farwire char` ends with one line for each pass (pin capacitance, index, each round of grids, each round of disable arcs, disable energy, hidden power and leakage) that gives its ngspice processes, cached runs, transients, wall time and CPU time, with its share of the characterisation's CPU, and a total line with the wall time, CPU, processes and transients. A pass's CPU time is the change in the user and system time of the reaped child processes over the pass. The same figures go into `char_CORNER.toml` as one `[[pass]]` table each.

## Power

The energy comes from the same transients as delay and slew, on the same grid. The internal energy of an arc is the charge the supplies deliver from the start of the input ramp to the end of the transient, times VDD, less the leakage over that window (the mean of the supply currents before and after). On every edge where the output moves from rail to rail, rising or falling, we also take off the C VDD^2 / 2 stored in the external load, with C the table's load index. On a rising output the supply delivers C VDD^2 and half of it is stored on the load, so C VDD^2 / 2 stays in the internal energy. On a falling output the supply delivers next to nothing and the load gives its C VDD^2 / 2 back, so the internal energy is usually negative, near -C VDD^2 / 2. The kit's own tables behave the same way (sky130A inv_2 at 0.331 pF and 1.5 ns has a fall_power of -0.540 pJ, against C VDD^2 / 2 = 0.537 pJ). OpenSTA adds C VDD^2 / 2 for each transition of the load as switching power. The internal and switching energy of an edge then add up to the supply energy of that edge, and the load is counted once over a cycle. Hidden power takes nothing off. A lane's line is inside the cell, so its energy stays in the internal energy. Each arc's `internal_power` group carries the `when` of its side states, and holds the largest energy over them.

| group | where | indexed by | what |
|---|---|---|---|
| `internal_power` | output pin, `related_pin` | input transition, load | energy of each output edge |
| `internal_power` | three-state output, `related_pin` of the enable, with `when` | input transition, load | one group for the states in which enabling moves Z up (ebufn_2: when A) and one for those in which it moves Z down (when !A). The enable gives one edge and the disable the other |
| `internal_power` | input pin, with `when` | input transition | hidden power: an input edge that leaves the output still (mux2_4: A0 when S, A1 when !S) or floating (ebufn_2: A when TE_B) |
| `leakage_power` | cell, with `when` | | DC supply power of each input state; `cell_leakage_power` is the mean |

Energies are written in the header's capacitance unit times its voltage unit squared (pJ for sky130A), and leakage in its `leakage_power_unit`.

A bus lane's line is different, because its Z pin states the line as C_Z (247 fF on fw_ebufn_2_serp2880), every Z table is indexed by C_Z plus the outside load, and OpenSTA adds C_Z to the net's load in its switching power. Each edge that moves Z, on a data arc from A or an enable arc from TE_B, therefore takes (C_Z + outside) VDD^2 / 2 off, with C_Z of that edge, and the line's energy appears once, as switching power. A disable arc leaves Z floating at its rail, so nothing is taken off there. Its energy is measured on the whole grid, since the floating Z still couples to its load (ebufn_2's disable from 1 moves from -5.7 to -4.8 fJ over the load index). Liberty's 0 to Z is a rise and 1 to Z a fall, so under `when : "A"` the enable is the rise_power and the disable from 1 the fall_power, as in the kit's own ebufn_2. A toggling while TE_B is high is hidden power under A, and leakage covers the floating states too. While Z floats, the nodes of the output stack follow Z's level, and from a DC start they sit where a toggling A never leaves them (the lane's cycle read 10.36 fJ that way against 10.95 fJ in a periodic run). The hidden deck therefore holds Z at each rail with a source, as another driver on the bus would, lets A make one whole cycle before each measured edge, and writes both edges from the bus level whose cycle costs more (Z at 1 on fw_ebufn_2_serp2880, 10.9 against 10.0 fJ at 0.2 ns).

Two benches of `signoff/sky130.toml` check the convention. `farwire energy-check` simulates every internal and hidden energy of the written library again in a separate deck. That deck integrates v i of the supplies less the leakage, and measures the charge Q delivered into a probed load capacitor over the same window. Where the output moves it takes |Q| VDD / 2 off, so the load term is measured instead of taken from the index. On an ideal load the two agree, so any difference is a bookkeeping error. The spec rows hold each arc class (internal rise and fall, hidden rise and fall) to max(5%, 1 fJ) a transition. `signoff/sky130_bus.toml` runs the same bench on the bus sample. There an edge that moves Z also takes C_Z VDD^2 / 2 off, with C_Z of that edge read from the written Liberty, because the probe sees only the capacitor outside the cell. Before an enable edge a switch in `decks/power_enable.sp` holds Z at the rail it leaves and opens before the window, a hold written apart from the characteriser's. A disable edge takes nothing off, and disable edges form two classes of their own (0 to Z and 1 to Z), so the bus rows are six. `scripts/bench-lane-power` sets OpenSTA's total power of fw_invw10_serp2880 against ngspice's average supply power of the same stimulus, within 5%. `scripts/bench-bus-lane-power` does the same for fw_ebufn_2_serp2880 at a 20 ns period, with TE_B held low and held high. The enabled run fails unless Z reaches within 2% of each rail, since OpenSTA's switching power assumes full swings. OpenSTA derives Z's activity from its `function` alone, so while the driver is off the bench states that Z does not toggle. Z is then held by the bus at 0 and at 1, and OpenSTA is compared with the larger power.

A flow that reads the bus library into OpenSTA must annotate the activity of every Z pin, because OpenSTA books switching power on each driver pin at the whole net's load and gives Z the activity of its function whatever TE_B is. Only the enabled driver's Z carries the net's activity, and every disabled driver's Z gets a density of zero (`set_power_activity -pins lane/Z -density 0`). Without that, a disabled fw_ebufn_2_serp2880 with A toggling at 50 MHz books 44.49 uW against 0.50 to 0.55 uW in ngspice, and a second lane on a shared net books the whole net's 80.78 uW again. A VCD that annotates every Z pin of a net does the same. Two more limits follow from OpenSTA's model. TE_B toggling with A held books no energy at all (ngspice draws about 7 fJ a TE_B cycle), and the enabled bench cannot see an error in the internal energy, which is 0.66 of its 43.96 uW. The internal values therefore rest on `energy-check`, and C_Z, which both sides of that check read from the Liberty, on `cap-check`. The planted fault `load_energy_twice` takes the load's C VDD^2 / 2 off a second time on every moving edge and fails the internal rise and fall rows.

## Repository

| folder | holds |
|---|---|
| `src/` | C++17 sources: `spice` (render, measure, cache, pool, stop), `wire`, `study`, `char` (the characteriser), `proof` (our own checks of what it writes: logic, the capacitance second deck and its AC deck, v i energy, lane power, the two-lane bus and disable arcs), `liberty`, `verilog`, `report`, `kit`, `app` |
| `synth/` | the mapping bench's design and Yosys scripts |
| `runs/` | run lists: `ci.toml` for CI, `release.toml` for a release |
| `decks/` | SPICE deck templates |
| `kits/` | one TOML file per kit |
| `magic/` | the straight-line extraction script |
| `signoff/` | configurations, the locked limits copied from the lock, `pending` |
| `tests/` | GoogleTest sources, `cases/` (inputs we write), `fixtures/` (files taken from elsewhere), `faults/` (planted faults) |
| `doc/` | design review table and study reports |

## Dependencies

C++17 with CMake and Ninja, Eigen, Boost (Process, Asio, Program_options, JSON), GoogleTest through CTest, toml++, OpenSSL libcrypto, ccache and gnuplot, all from Debian's packages (`scripts/install-packages`). Boost.Process is the header-only version 1 of Boost 1.83. ngspice 45, Magic, OpenSTA (`sta`), Yosys, Icarus and signoff come with the machine.
