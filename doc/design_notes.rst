Design notes
============

Each entry is a failure met while the column was brought up and then closed over the corners on the schematic, with its cause and the fix that went in. Figures are schematic unless stated otherwise, and each names its bench and corner.

Pixel, bias and load
--------------------

Column noise over budget
   With 1u/2u current-source units in moderate inversion the column line carried 174 to 186 uV of noise, most of it the reference's own noise copied four times into the sink. Long 1u/8u units in strong inversion bring it to 110 to 132 uV. An RC filter on vbn was tried and dropped, because its resistor lands in band unless the pole sits below about 5 kHz.

Follower gain of 0.60 at dark
   With pd at vddh the select device had the same overdrive as the follower and nearly saturated. A follower of W/L 0.5 under a select of W/L 4.4 gives 0.81 to 0.83.

Load current 8% low
   A 1 um wide reference against a 4 um wide sink gave a narrow-width ratio error (1.84 uA for 2.0). The sink is now four fingers of the reference unit, which gives 2.001 to 2.003 uA.

Photodiode model discharging in the dark
   The kit's dantenna carries a breakdown fit that leaks 0.2 to 1.4 nA at 3.0 to 3.6 V, so pd fell 0.13 V/us with no light. ddnwpsub stopped the simulator once an overexposed pd went below ground. The bench model uses dpantenna, which behaves in both directions.

gmin across the photodiode
   ngspice puts gmin across every junction, and the default 1 pS gave -12.6 mV of dark drift over a row at typical. 1 fS cured the drift but left pd so weakly tied that whole-column runs stopped with "timestep too small" at a clock edge (the power bench at 16 us and 20 us). The bench model sets 10 fS.

Reset PMOS size
   A 0.3u/2u reset device, chosen for low leakage, lifted pd by 330 mV at release and drifted 18 mV at typical. At 0.3u/0.4u the lift is 53 mV and the drift -0.34 mV at typical. At fast_hot the dark column still falls about 13 mV between the two decisions, because the reset gate only reaches vddh. This shows as a dark signal that the conversion measures, not as a code error.

Reset lift over the rail margin
   With the reset PMOS on vrst, a 1 ns rst_n edge still lifted pd 52 to 59 mV above vrst, which left only 141 to 148 mV to the reset gate's high level. The row driver now slews rst_n up over 20 ns, and with a 0.3u/0.8u device pd rises 29 to 32 mV (startup bench, release_margin_mv 167 to 171 mV).

Anti-blooming on vddh forward-biased the reset well
   With its drain on vddh, the anti-blooming device pulled pd about 0.8 V above the reset well whenever vddh came up before vrst. Its drain now sits on vrst, so pd can't rise above the well in any supply order. The cost is that vrst must be derived from vddh, so that it can't lag it (review finding C5).

Reset leakage in the chain noise
   At L = 0.4 um the released reset device gave 0.17 mV of the 0.41 mV chain noise at fast_hot (noise bench). At L = 0.8 um its leakage falls about four times and its share to 0.07 mV.

vab late at the first release
   With the first row 2 us after the last supply, vab was 62 mV short, because 0.1 uA charges about 0.3 pF of column anti-blooming gates in about 5 us (startup bench). The first row now starts 5 us after the last supply, and the README's interface table states that wait.

vcm judged against a stopped clock
   vcm's clamped level depends on whether the clock runs, so comparing it with a stopped-clock run flagged 5 to 7 mV in the startup bench. Clock-dependent nodes are now judged by how still they are before the first release and by agreement between the supply orders.

Timestep too small at the photodiode junction
   The power bench stopped once at 22.7 us at typical during the first resizing of the pixel (reset device 0.4 um long, anti-blooming drain on vrst, before the vab line load was added). It has not come back since, and its cause was not found.

Sink out of saturation and floor too high
   After the move to long sink units the first vbc left the sink drain at 0.19 V. A stack of three 0.3u/10u diodes gives 0.33 to 0.34 V. The floor first sat at 0.43 V at slow_cold and now sits at 0.30 V with a longer PMOS floor diode, and four reference units in series set the floor branch current.

Floor follower needs a supply
   The column floor follower can only hold the column line up from a supply, so column_load has a vddh port (col vbn vbc vfloor vddh vss), one more than the first port list.

Anti-eclipse floor too soft
   The first anti-eclipse device was a weak 0.3u/4u copy of the follower with its gate on vrst, sized so that its larger gate-source drop would put the raised floor about 0.3 V under the dark level. Its square-law characteristic is soft, so at the dark level it still carried a few hundred nA and lifted the column 12 mV while the clamp sampled (DC deck of pixel, load and bias, typical, schematic). It is now an exact copy of the follower (0.5u/1u) with floor_raise at vrst minus 0.3 V. The raised floor sits 0.27 V under the dark level at all three corners and moves a dark column by 0.1 to 0.8 mV.

Eclipsed pixel read as black
   With floor_raise held low, a pixel lit with 100 nA from the start of the row sat at the low floor (0.34 V) when the clamp released at slow_cold. The column then settled 42 mV lower, and inp crossed vcm near count 80 of the reset window and near count 163 of the signal window, a result near 0 (eclipse bench with the line held low, slow_cold, extracted core). With the raised floor the clamp samples 1.32 V, and the same pixel reads 255 with the over flag.

Comparator core
---------------

SR latch biasing the decision
   The NAND inputs loaded latp and latn differently depending on the state the latch held, and the common-mode sag of the outputs crossed the NAND threshold, so a +1 mV input could decide low. Identical low-threshold buffers now sit between the comparator outputs and the SR latch, and the latch PMOS are stronger.

Kick-back of the plain isolation-device comparator
   A direct adaptation of the isolated sense amplifier kicked 1.0 to 1.1 fC into the column at typical. The pair drains charge-shared up to 0.4 to 0.6 V at each evaluation, and the falling clock pulled the tail and drains 60 mV below ground. A clock-low discharge device on the tail and isolation gates driven only to the ivcm level (one Vgs above vcm) bring it to 0.43 to 0.47 fC.

Narrow vcm replica
   A 0.15 um wide replica did not track the pair, whose evaluation current then spread from 0.9 to 2.4 uA over the corners. The replica is now 24 copies of the input device in series, so the pair runs at 24 times the replica current (1.75 to 1.91 uA) at every corner.

Hold droop from the clamp NMOS
   At fast_hot a released clamp NMOS with its gate at vss leaks about 90 pA once a bright column has taken inp to within 30 mV of vss, a droop of 2.9 mV over the signal window. The NMOS halves of the clamps now have their own gate line, which a kick capacitor and a clock-driven pump hold below vss while released, and the capacitor units grew from 400 to 500 fF. The droop is 0.170 mV at the gates over 33 us.

Timestep too small at ivcm
   A MOS hold capacitor on ivcm, fed by an ideal current source, stopped the simulator. The hold capacitors are MIM, and core-alone benches give the replica current a 1 GOhm output resistance.

Planted fault that stopped the comparator
   The isolation devices clocked on the inverted clock cut the latch off while evaluating, so the comparator stopped deciding and the kick-back only rose to about 0.6 fC. The planted comparator fault is now the tail discharge device on the wrong phase, which raises the column kick-back to 1.07 fC at slow_cold, and the kickback bench prints no figure when the comparator does not decide.

Pair in triode under a long integration
   With 30 fF on each output the sagging outputs starved the 0.3 um latch NMOS, which pulled the pair drains to 60 mV, and the delay reached 15.9 ns at slow_cold (comparator_delay). Latch devices 1 um wide and a pair of eight units at 3 uA a side bring it to 10.2 ns.

Replica longer than the pair
   A 2u/12u replica fed only 0.34 to 0.89 uA into a 2u/0.5u pair at a ratio of 24, because the threshold depends on length. The pair and the replica are now built from the same 0.4u/0.4u unit, eight in parallel against four in series, which tracks within 3% over the corners.

Diode limiter on kgate
   An NMOS diode held kgate at only -0.15 V at fast_hot and let it drift back up within nanoseconds whenever the pump paused. It was removed. kgate now settles at -0.2 V (slow_cold) to -0.62 V (fast_hot), and the series PMOS keeps the pull-up within its rating instead.

Kick-back sweep against a stopped-clock reference
   The sweep's reference run with the clock stopped left kgate at +0.16 V, so the clamp conducted once inp went below vss and the difference read 1.25 fC at fast_hot. The reference run now clocks 25 counts first so that the pump settles, then stops.

SR latch series node below vss
   Once a decision held, the node between the two series NMOS of one NAND gate floated, and the set input falling at each evaluation coupled it to -0.17 V, so the upper device saw 1.49 V drain to source at fast_hot (overexposure, schematic). The latch became a cross-coupled inverter pair set and reset by PMOS pull-ups from the buffered outputs against long, narrow NMOS, so that no node floats between series devices (see the next note for its final form).

Ratioed SR latch at a process skew
   With PMOS set devices against long, narrow NMOS, the set at fast NMOS and slow PMOS, 1.08 V and 0 C kept only 10 to 20 mV of margin, and 65 of 300 mismatch draws left out at 0.31 to 0.40 V with outb high (review finding D2, schematic decks of the latch alone). The latch is now set and reset by 0.6 um NMOS pull-downs driven straight from the buffered outputs, against the 0.3 um PMOS of the cross-coupled inverters, so the ratio does not reverse at any skew. The set inverters went with it, which also took 0.8 ns off the delay.

Clamp driver dip under the pump
   Each pump stroke moves kgate, and through the kick capacitor clampd with it. The 0.3 um driver let clampd reach -33 mV at fast_hot, which put 1.353 V from gate to drain on it (overexposure, schematic). A 1u/2u driver holds the dip to -11.7 mV.

Latch sources below vss when the clock falls
   In an overexposed column the input device on inp is off, and once the latch has decided its NMOS on the high side is off too, so sp and dp float. When iso fell they took the isolation device's channel charge and reached -0.18 to -0.28 V, which put 1.36 to 1.51 V from drain to source on the latch NMOS at every corner (overexposure, schematic). The isolation driver's NMOS is now 1.3 um long, so iso falls after the precharge has reached the latch sources. On the extracted core the largest drain-to-source voltage is then 1.281 V at typical and 1.182 V at slow_cold.

Pump node floating while clamped
   Gating the pump's discharge diode with the clamp, to stop the clamped idle current, left the pump node with no discharge while the clock ran, and clki pumped it to 2.04 V (overexposure, schematic). It was backed out.

Long clamp-gate pull-up
   A 1.5 um long series PMOS in the clamp gate's pull-up (XMkser), to limit the current that runs from vdda through kgate and both pump diodes while clamped, only halved it, from 6.7 to 3.17 uA at fast_hot (startup, schematic), because the pull-up still sits in strong inversion there. A pull-up weak enough to matter would no longer override the pump's 130 nA while the clock runs clamped, so the clamp would hold the inputs less firmly at slow_cold. It was backed out, and the clamped idle current (review finding D4) stays open.

Rail overshoot at fast_hot
   At fast_hot vdda is 1.32 V, the sg13_lv rating itself, so a node a millivolt outside the rails fails the rating rows. On the extracted core latp reaches 1.351 V from latn's precharge, clki dips 40 mV below vss at the clock edge, and sp dips 40 mV below vss while latp sits 10 mV above vdda, which gives 1.367 V gate to source and 1.370 V drain to source (overexposure, fast_hot). Three attempts are recorded. The first replaced the latch and widened the clamp driver, which cut the latch's own peak from 1.49 to 1.34 V. The second resized the latch and slowed the set inverters' release, and out and outb still peaked at 1.329 and 1.336 V. The third sized the clamp driver and the pump diodes, and clampd still dipped 11.6, 6.0 and 5.1 mV below vss for a 1u/2u driver, a 2u/4u driver and a smaller pump diode. A weaker clock buffer pull-up made clkb overshoot too. Every CMOS edge couples through its gate-drain capacitance, and the bench's own clock node peaks at 1.3204 V, so the rows stay unmet at fast_hot and are met at typical and slow_cold. The eclipsed row shows the same edges, at 1.367 V gate to source and 1.374 V drain to source (eclipse, fast_hot).

Clamp too weak for a column rising off its floor
   At slow_cold a row that starts after select has been low converted wrong. When select rises at count 0 the column line climbs 1.3 V off its floor while the clamp is closed, C_col passes the step to inp (0.99 V), and its charge lifts vcm from 0.445 to 0.49 V. The 0.15/0.13 clamp NMOS, its gate at vdda, then carried only 0.16 to 0.2 uA, so inp came down at about 0.2 V/us and stood 130 mV above inn at the release, and both windows decided on their first evaluation (startup, slow_cold, extracted core: release_residual 130.3 mV, 7 failures). The benches had held select high from time zero, so the column sat at its dark level before the clamp closed. The cause is the clamp's length: at minimum length the kit's threshold sits well above that of the replica's 0.4 um units, and at the same bias a 0.6/0.4 device carries 7.5 times the current of a 0.6/0.13 one (DC deck at slow_cold). The clamps are now 0.3/0.4. With vcm lifted to 0.55 V and 0.1 V across it one passes 0.78 uA, where the old one passed 20 nA, and inp is back within about 15 counts: 0.19 mV between the inputs at the release at slow_cold (startup and conversion_mid, extracted core). A 0.6/0.13 clamp also returned inp (0.27 mV, schematic) but with twice the width on kgate and on the inputs. At fast_hot the 0.4 um device leaks 33 pA, against 0.3 pA, once an overexposed column takes inp to -0.36 V with kgate at -0.6 V; at 0 V on inp both leak 0.3 pA.

Clamp conducting after the release at fast_hot
   With the 0.4 um clamps in the layout as first drawn, the 20-sample dark offset at fast_hot decided 17 to 33 counts into the reset window, against 23 to 45 with the old clamps, its interpolated crossing spread 0.90 counts (sigma) against 0.11, and the model's comparator block at fast_hot decided high at count 30 of its slow ramp, so model_fit failed. On the extracted core kgate reached only 0.47 V at the release (0.14 V on the schematic), because its trunk ran beside clampb's over the core's height: 2.5 fF that rose with clampb while the kick capacitor pulled kgate down. There the 0.4 um clamps, whose threshold is lower, pass about 90 nA for the count or so that the pump takes, and pulled inp 5 mV back towards vcm after the ramp's step. The on-to-off ratio is about 8 for every length from 0.18 to 1 um (0.3 um wide, on at slow_cold with vcm lifted, off at fast_hot with kgate at 0.47 V), so the length was kept and the wiring changed: kgate's trunk now runs between clampd's and the pump's, and kup's track lies between kgate's and clampb's in the clamp band. That leaves 0.78 fF to clampb, kgate at 0.39 V after the release, and inp within 0.4 mV of the old clamps' path (fast_hot, extracted core). A 4-sample dark offset then crossed at 29.9 to 31.1 counts (sigma 0.51) and decided at 31 to 38, and model_fit passed at fast_hot.

Code step near full scale
   The code-error benches convert at a code centre, where 0.5 LSB plus the analog error bounds every input of the code only while the reset trip sits half way between two evaluations, and nothing held it there. The code_step bench bisects the step above the centre of code 250 to 0.01 LSB and takes the worst error of its rows. On commit 8f29a9f it read +0.683 LSB at the tt, 1.32 V, 3.6 V, 70 C crossing (records/code_step_8f29a9f_typical-1.32-3.6-70.txt), under the 1 LSB that the same crossing misses on another bench (+1.06 LSB near code 218, with ibias from an sg13_hv mirror), and -0.621, -0.609 and +0.877 LSB at typical, slow_cold and fast_hot (signoff sim code_step, core extracted, in a working copy whose logs were not kept). So this bench did not show the miss itself; it showed how easily the trip moves. With ibias at 0.55 uA in place of 0.5 uA the same crossing read +0.948 LSB with the step bracketed to 0.017 LSB (the run was stopped there), and the dark reset crossing moved 0.32 count later (dark_offset, one sample). Three things moved the column or the inputs after the release. The ramp's 64 mV step arrived as the clamp let go, and the clamps, still partly on, took back a part of it that changes with the corner: on a block deck of the core with the row's clamp and ramp (extracted core, not kept) the release offset at fast_hot was 1.26 mV with the step at the release, 0.70 mV with the step 10 ns later, 0.40 mV at 30 ns and 0.10 mV with the clamp released a count earlier (typical 0.43 to 0.056 mV, slow_cold 0.26 to 0.027 mV); releasing the clamp only 50 ns earlier, on the falling edge, did not help at typical and slow_cold. The anti-eclipse floor fell with the clamp, so its lift of the dark column, 1.1 mV at the tt, 1.32 V, 3.6 V, 70 C crossing at 0.5 uA and 1.6 mV at 0.55 uA, left the column after the release. And the column still creeps up after the pixel's reset, 0.6 mV between counts 19 and 30 at that crossing. Attempt 1 released the clamp at count 19, a count before the ramp's step, and left the floor falling at count 20: +0.736, +0.543 and -0.919 LSB at the three corners, worse at fast_hot, where the floor's fall now came after the release (working copy). Attempt 2 also dropped the floor at count 18, with a new sequencer output, ramp_clamp, stepping the ramp at count 20 as the clamp did: +0.569, -0.548 and +0.701 LSB at the three corners (working copy), and 0.531 to 0.728 LSB over 12 of the 24 crossings of ``make code-step`` (records/code_step_attempt2/). The floor's fall a count before the release still left part of its lift to settle after it: the dark reset crossing moved 0.17 count for 10% more ibias. Attempt 3, the design now, keeps attempt 2's timing and lowers floor_raise's high level from vrst minus 0.3 V to vrst minus 0.4 V, so that the floor sits 0.4 V under its threshold at a dark level and its lift no longer counts. The dark reset crossing then moves 0.086 count for 10% more ibias, and the code step at the tt, 1.32 V, 3.6 V, 70 C crossing reads -0.609 LSB at 0.5 uA and -0.590 LSB at 0.55 uA (step bracketed to 0.02 LSB; working copies). Over the 24 crossings of ``make code-step`` the search reads -0.786 to +0.681 LSB (23 records and the code_step_error row of CI), the largest -0.786 LSB at the ss, wcs passives, 1.32 V, 3.6 V, 70 C crossing, where the code steps 0.79 LSB above an integer difference (records/code_step/), and at the steps above codes 0 and 128 -0.52 to -0.71 and -0.67 to +0.51 LSB at four crossings each (records/code_step_dark_mid/). The first runs of that target, six at a time beside a CI run, stopped at the column configuration's 60-minute time-out, so records/crossings.toml now gives the search 150 minutes. What remains is the reset tail and the comparator's own threshold: it decides with its inputs 0.5 to 0.8 count short of their crossing (0.45 to 0.75 mV at the gates, extracted). The analog error near full scale, +0.07 to +0.10 LSB, is mostly C_ramp/C_col (0.99961). An eclipsed column now sags for a count between the floor's fall and the release, to 1.689 V at the release against 1.929 V before at fast_hot, and falls 0.55 V more to its plain floor, so its reset window still ends with no decision and it reads 255 with over (eclipse, fast_hot, extracted core). Its signal window can then decide late, so the eclipse bench now runs that row to its end, as it does the dark row.

Layout of the comparator core
-----------------------------

Latch decided one way only after extraction
   A 0.05 fF imbalance of clki or iso coupling onto latp against latn gave more than 1 mV of offset at the 11 fF outputs. The rows are now mirrored about the pair's axis, paired tracks have mirrored extents, the lower track's stubs run on to its partner's height, and idle mirror copies of the clki and vcm columns balance the coupling.

Isolation gates starved ivcm
   A long iso column took most of the 0.1 uA replica current every cycle, so ivcm and vcm sagged and the extracted delay passed 25 ns. The isolation driver now sits at the end of the latch row and iso takes the lowest track, which cut its wiring from 16 to 6.8 fF.

Clock lines loading each other and ivcm
   Adjacent full-width clki, clkb and ivcm tracks coupled 16 fF and 4 fF. Shield tracks now run between them.

NBL.a on ntap1
   The buried layer that the deck derives from tall n-wells notched against the tap's own. The ntap1 cells are 1 um by 0.6 um, and the PMOS wells stay under 3 um tall.

Delay over its limit once extracted
   The extracted core reads 17.9, 17.3 and 28.2 ns at typical, slow_cold and fast_hot (`signoff run signoff/comparator_core.toml`), against 8.2 to 10.7 ns on the schematic. Three wirings were tried: the first (17.3, 16.6 and 27.7 ns), ivcm kept inside the latch row with the hold capacitor on the axis (23.8, 19.3 and 28.9 ns), and a mirror copy of the vcm column with a shield between vcm and ivcm (17.9, 17.3 and 28.2 ns). Taking out one group of extracted capacitors at a time at typical showed about 13 fF of wiring on each latch output costing 5.7 ns and the 6.8 fF on iso costing 5.2 ns.

Noise and delay in conflict on the extracted core
   The extracted core also misses read_noise at slow_cold (1.31 mV) while it meets it at fast_hot (0.96 mV). The pair drains dp and dn each carry about 22 fF of wiring, 8.7 fF of it coupling between the adjacent tracks of the two pair rows, which puts a pole near 400 MHz at the drains and passes the isolation devices' own noise, the largest term between 200 MHz and 2 GHz. Three attempts on copies of the extracted netlist traded one row for the other: without the output MIM the delay fell to 11.9, 10.7 and 21.6 ns but the noise rose to 1.08 mV at fast_hot; with the isolation driver's well on ivcm and a larger hold capacitor it fell to 9.4, 9.8 and 11.7 ns at 2.60 mV; the same drawn with the output MIM kept gave 16.4, 17.0 and 19.0 ns at 1.67 mV. All three were backed out. Deleting the dp and dn wiring from the extracted netlist gave 0.96 mV with a 4.2 ns integration, so the drains need a layout with a few fF of wiring before the output capacitance is trimmed.

Wiring between the drain tracks of the pair
   With the pair interdigitated finger by finger, both drain nets ran the full length of each row on adjacent tracks, 22 fF each with 8.7 fF between them. Each row now holds one half of the pair on each side, crossed over from one row to the next, so the pair stays a common-centroid quad with its dummies. Fingers of a half face each other drain to drain, and Metal5 bridges take each drain net across the upper row. dp fell to 10 fF and the dp to dn coupling to 0.24 fF, and the extracted core now meets read_noise (0.82, 0.77 and 0.84 mV at typical, slow_cold and fast_hot with `signoff sim` on a configuration that gives the core its layout). A shorter iso track (6.8 to 3.8 fF) and free tracks beside the output inverters brought the extracted delay to 16.1, 16.6 and 22.1 ns, still over 15 ns.

Moving the first inverters into the latch rows
   It cut latp from 13.3 to 12.3 fF but grew bufp from 7.2 to 9.7 fF, so the delay barely moved, and it was backed out. Moving the clkb column away from clki cut clkb from 26 to 16 fF but raised the noise, and was backed out too.

Slow isolation gates at fast_hot
   XMip's source sits on ivcm (0.47 V at fast_hot) while its well is on vdda, so body effect leaves it barely on, and iso was still 30 mV below ivcm 15 ns after the edge on the extracted core. With its well on ivcm the extracted delay at fast_hot fell from 28 to 19 ns, but iso then rose sooner, the integration window shortened, and read_noise on the schematic rose from 0.90 to 1.012 mV at fast_hot, over its limit. The change was backed out, so review finding C2 stays open. Every cut in latch, iso or clock capacitance shortens the integration window, at about 0.01 to 0.04 mV for each ns gained, so the delay on the extracted core needs a schematic change (more pair current or gm/I, or a latch whose regeneration does not set the integration window), not layout alone.

Pair current, not layout, set the extracted delay
   On the extracted core iso took about 5 ns to reach its level at fast_hot, and then each output fell at the pair's 3.2 uA, so integration and regeneration took about 17 ns between them (comparator_delay, probes on the extracted deck). The replica now carries 0.2 uA, so each side of the pair runs at 6.4 uA, the isolation driver's well sits on ivcm, the isolation devices are 1.2 um and the latch NMOS 2 um wide, and the latch PMOS are 0.13 um long. The extracted delay is 12.2, 13.8 and 13.4 ns at typical, slow_cold and fast_hot (`signoff run signoff/comparator_core.toml`). Noise does not rise with the current, because the integration gain depends on gm/I and the output capacitance, not on the window's length.

Isolation gates' charge taken from the replica current
   Each rising edge charges iso, about 17 fF, from ivcm, and the isolation driver dumps it to vss at the falling edge. That took 100 to 130 nA of the 0.2 uA replica current, so with the clock running vcm fell 25 to 27 mV and each side of the pair carried 4.0 to 4.3 uA, not 6.4 uA (review finding D1). The delay bench released the clamp after only 475 ns of clocking and the noise bench held its operating point with the clock stopped, so both read the pair at its idle current. The delay bench now clamps for 20 counts of clocking as a row does, the noise bench ties its held inputs to the clocked core's running vcm, and the replica carries 0.3 uA. Each side then runs at 6.8 to 8.9 uA while clocked (noise bench), and the extracted delay is 9.1, 10.8 and 9.9 ns at typical, slow_cold and fast_hot (`signoff run signoff/comparator_core.toml`).

A wider pair doubled the kick-back
   Doubling the pair's width along with its current, to keep gm/I, doubled the column kick-back to 2.0 fC at slow_cold (kickback, schematic), since the swept peak is the gate charge of the device that is fully on. The pair stays at eight 0.4u/0.4u units and runs nearer moderate inversion.

Tail lifted at the clock edge
   At 6.4 uA a side the column kick-back still read 1.28 fC at slow_cold (kickback, schematic). When iso opens, the outputs charge dp and dn through the isolation devices, and that charge lifted the 0.6 um tail switch by 71 mV within half a nanosecond, which the device that is fully on couples into its gate. A 1.5 um tail switch brings it to 0.74 fC (3 um gave 0.71 fC).

Output capacitance against delay on the extracted core
   With 32 fF MIM units the extracted delay was 14.8 ns at slow_cold, and read_noise 0.86 to 0.89 mV at fast_hot. 20 and 24 fF gave 12.0 and 12.9 ns but 0.93 mV. The units went to 28 fF, which left about 1.2 ns of margin. Once the pair ran at 6.4 uA a side (Pair current, not layout, set the extracted delay) they came back to 24 fF, where the extracted read noise is 0.81 mV at fast_hot and the delay 10.75 ns at slow_cold (CI on commit dd2bd2f).

Benches and simulation
----------------------

Dark code error over 1 LSB at the second ramp phase
   With the dark difference at 0.06 LSB rather than a code centre, the second ramp phase put both crossings within 0.06 of a count of the comparator's threshold, and the result read -1 at typical (error -1.06 LSB) with an analog error of 0.001 LSB (conversion_dark). The dark bench now sets its difference at the centre of code 0 with a small calibrated exposure, like the other codes, and takes the dark drift from an unexposed calibration column.

Balanced SR latch at the operating point
   One of 20 dark_offset samples at slow_cold stopped on "timestep too small" at 108 ns, the first clock edge. The SR latch has no reset, and with its mismatch that sample's operating point settled at the latch's balanced state. The whole-row decks now give the operating point a nodeset of out at 0 V, and the same sample then ran through.

Run stopped before the input crossing
   The conversions stopped three counts after the signal decision. In the first 20-sample dark_offset run at slow_cold, 9 samples whose comparator offset decided up to four counts early (count 133 with the inputs still 3 mV apart) ended before the input difference crossed zero, and the bench failed them. The runs now go on up to 24 counts past the decision, which covers an offset of 4.5 sigma, and stop two counts after the crossing (Rows running on past the crossing).

Reset-window margin from the zero crossing
   The interpolated zero crossing of the input difference carries no comparator offset, so over two mismatch samples it stayed at 30.96 to 31.04 counts while the deciding count spread from 29 to 35 (dark_offset at typical). The reset-window margins now take the deciding count.

Timestep too small at the bias pin
   The power bench stopped at 16 us with "trouble with node ibias" while the reference current came from a bare current source. The benches now feed ibias through bias_reference (benches/row_sources.sp), a current source with 1 GOhm output resistance and 100 fF of line load. Plain decks also run at trtol=2, because at the default of 7 the same deck stopped at a clock edge. The power deck later went back to 7 (Truncation tolerance of whole rows).

XSPICE truncation tolerance
   With the counter in d_cosim, ngspice cuts trtol to 1 and a mid-scale conversion took 207,000 iterations. At xtrtol=2 it took 176,000 with the same code (128) and a column difference within 0.001 LSB, and at 7 it stopped twice on "timestep too small". The conversion decks set xtrtol=2, and later 4 (Truncation tolerance of whole rows).

Stop condition firing twice
   The conversion stops once the signal window has decided and then runs three more counts. The first stop condition was still true at resume, so the run stopped again at once. The breakpoints are deleted before the second stop is set.

Operating points of the noise estimate
   With the clamps released the comparator inputs float, and with the reset released so does the photodiode. At slow_cold the operating point of the first noise deck (chain and comparator in one circuit) failed and fell back to a transient start, which put the column line on its floor and printed 2450 mV. Noiseless ties now hold the inputs at vcm (1 GOhm, corner at 160 Hz) and the photodiode at vddh (1 TOhm, corner at 16 Hz), both far below 1/dt where the CDS weighting vanishes, and the chain and the comparator run as two decks, each of which converges alone.

kgate at its stopped-clock level in the noise decks
   With the 0.4 um clamps the read noise at fast_hot rose from 0.81 to 0.90 mV and the coupling gain fell from 0.453 to 0.437 (``make noise-record``, extracted core). The noise decks hold the clock, so the pump stops and the pull-up's leakage takes kgate to 0.39 V, where the longer clamps, with their lower threshold, conduct and shunt the inputs. While converting the pump holds kgate 0.2 to 0.6 V below vss, so both decks now tie kgate to vss through a noiseless 10 MOhm (1 GOhm left it at 0.35 V). With the tie the coupling gain is 0.453 again and the estimate reads 0.87 mV at fast_hot (noise in CI): the chain part is 0.34 mV, and the comparator's integration part 0.76 mV, since the held comparator's inputs now sit at the running vcm, with 6.6 uA a side and 100 uS of pair gm where the conducting clamps had held them higher (9.1 uA, 124 uS).

Comparator noise at the latch's balanced point
   The first estimate held the clocked comparator at its balanced point and referred the output noise to the input through the regenerative gain. That counted the latch devices, which are off during integration, and gave 2.7 mV at typical. The estimate now holds both outputs just below vdda with noiseless loads, so the pair, isolation devices and latch NMOS sit as in the first nanoseconds of an evaluation, and adds the outputs' reset kT/C divided by the integration gain. It gives 1.2 mV at typical, still over the 1.0 mV limit (listed in signoff/pending).

Coupling gain taken too low at fast_hot
   The noise decks first took the coupling gain at 1 kHz, where at fast_hot the leakage of the released inputs already shunts them, and read 0.36 for 0.49. Dividing the chain noise by it gave 1.39 mV for 1.00 mV. The gain is now taken at 100 kHz.

Noise deck's operating point with the clock stopped
   With the isolation driver's well on ivcm and the replica at 0.2 uA, the chain deck's operating point stopped on "source stepping failed" at slow_cold (noise). With the clock stopped and the clamp released kgate has no DC path of its own, and the Newton loop ran out of its 100 iterations. The chain deck now allows 1000, and converges on the schematic and on the extracted core. A nodeset on ivcm was tried first and passed on one netlist but failed on the other.

Balanced SR latch in the start-up deck
   The start-up deck's operating point at full supply found the new SR latch at its balanced state, out and outb both at 0.63 V, and it stayed there while the clock was stopped. Its crowbar current, about 20 uA at fast_hot, was counted as idle current with the clamp high (startup). A nodeset did not move the operating point off that state. The start-up and conversion decks now start out at 0 V with an initial condition, and the clamped idle current at fast_hot reads 6.7 uA. By the netlist, the pump diodes are then the only path from the held-high kgate to vss.

Timestep too small in a full-scale conversion
   The full-scale conversion at typical stopped at the clock edge of count 241 with the largest time step at 20 ns, and ran through at 10 ns. Later two of 20 dark_offset mismatch samples at slow_cold stopped the same way at 10 ns. They passed on a retry at 7 ns, but any ngspice error voids a run, so the retry was dropped and every whole-row run now uses 7 ns from the start.

Nine minutes before make convert printed a code
   ``make convert`` ran conversion_mid, the code-error bench, which calibrates the exposure at its corner and converts at two ramp phases, so a first run took 8 min 52 s at typical. It now runs the bench row (tyrslope/row.py), one whole conversion at a stated photocurrent. That row alone took about 4 CPU minutes with the benches' settings, about 190 time points a count, most of them at the two clock edges. It stops four counts after the signal decision instead of 24, and runs at reltol 1e-3, which took it to 2.1 CPU minutes at 1.27 nA with the sampled difference within 0.007 LSB of the run at 1e-4. A larger trtol (7 for 2) did not shorten it, and the largest time step is not what sets the step count.

Rows that started with the column at its dark level
   Every whole-row bench held select high from time zero with the pixel in reset, so the column line sat at its dark level before the clamp closed, and the clamp never saw select's step (Clamp too weak for a column rising off its floor). Only the sequenced-row record drove select from the sequencer, and only at typical. benches/row_sources.sp now runs the clock from 100 ns and holds select low and rst_n high for 5 us before count 0, as row_sequencer leaves a column between rows, and the start-up bench holds select low until each row's count 0. The idle adds 50 clocked counts to every row: CI on a clean clone of d2f8b9c took 363 CPU minutes and 54.0 minutes, against 297 and 52.5 at the last landing, which other runs shared.

Start-up settle check and select's step
   The start-up bench checks that the clocked levels (ivcm, vcm, kgate) have stopped moving over the 2 us before the first release. With select low until count 0, select's rise lifts vcm by about 0.1 V inside those 2 us in every row. Taking the 2 us before count 0 instead failed at slow_cold (ivcm 23 mV and vcm 21 mV, against 10 and 5 mV), because 5 us after the supplies vcm is still charging both inputs' 2 pF from the replica current. The bench now also runs a settled row, from an operating point at full supply after 5 us of clocked idle, and counts what each clocked level moves over the last 2 us before the release beyond what it moves in that row: 1.2 to 2.3 mV at slow_cold, where the settled row's own vcm moves 8.7 mV (startup, slow_cold, extracted core).

Timestep too small at a start-up row's signal decision
   With the column rising off its floor, the first power-up order at slow_cold stopped at 22.8 us, its signal decision, on "timestep too small" at ibias, with the largest step at 10 ns. At 5 ns it ran through, as it did at trtol 2 and at 5. The start-up decks now take 5 ns.

Timestep too small in the steady-light row
   With the final clamp layout the steady-light row at slow_cold stopped on "timestep too small" at count 294, with the benches' 7 ns largest step (``make steady-light``). It ran through at 5 ns, and at 7 ns with xtrtol 2. That row alone now takes 5 ns; the three corners' records were made again with it.

Timestep too small in a slow_cold mismatch sample
   With the 0.4 um clamps and the 5 us idle, sample 19 of the 20-sample dark offset at slow_cold stopped on "timestep too small" at the benches' 7 ns largest step (``make mismatch``, records/dark_offset_slow_cold.txt), so that record holds no figure. The fast_hot record and CI's 20 samples at typical ran through. Not mended; listed in signoff/pending.

d_cosim
-------

Threshold band doubling clock edges
   An adc_bridge with a band between in_low and in_high hands X to Icarus on slow edges, and 1 -> x -> 0 counts as two falling edges. A cosim test read R = 6 for 3. The bridges switch at exactly half the supply.

Vectors over 32 bits
   A 40-bit output vector came back garbled with no message. Each d_cosim vector stays at 32 bits or fewer (5 in, 21 out).

Wrong node count
   ngspice only warns "mismatched XSPICE/co-simulator output counts" and exits 0 with shifted bits. The cosim test looks for that warning and checks the read-back values.

Sequenced row at its operating point
   ngspice takes the operating point before Icarus has run, with every d_cosim output at 0, so the clamp was released and the bench ramp integrator had no DC path ("source stepping failed"). The wrapper now hands clamp and ramp_reset over inverted, and the bench drivers invert them back.

Counter lost in a folder with capitals
   In a clone under a folder such as /home/Sensor every conversion failed with "column_counter_cosim.vvp: Unable to open input file", because ngspice lowercases the d_cosim model's sim_args and the absolute path no longer existed. The model now names the vvp file alone, and every deck runs in the folder that holds its vvp (ngspice's working folder, where Icarus opens it). The cosim test runs the short row from a folder with capitals too.

ngspice hanging on a missing vvp
   With the vvp path wrong, ngspice sometimes reported the missing file, finished the run with every counter output at 0 and exited 0, and sometimes hung at no CPU load until it was killed. Both were seen on the same deck. The cosim test runs with a time-out, and its log is searched for "unable to open" as well as for errors.

Column model
------------

Model one count high on every code
   The release step was fitted with the ramp held still, but in a row the ramp drops 64 mV as the clamp opens, and the closing clamp takes back about 2% of that step. At typical the model's crossings sat 0.7 counts late and every result read one higher (+1, +1, +1 in model_agreement). The block run now steps the ramp at release as a row does and subtracts the coupled moves, and the crossings came within 0.04 counts.

Coupling gain read 0.63% high
   The ramp step pushes the column line through both capacitors, and it had not settled (1.3 mV) when it was sampled. Dividing by the ramp step alone gave 1.0063. Solving from both plates' measured moves gives 0.99967 at typical (coupling).

Kick-back fit read a ramp step
   A 70 ns evaluation window reached the block run's ramp step 40 ns before the next edge and read 120 fC for 0.43 fC. The window is now 55 ns.

Ramp-line crossings missed the kick-back
   Samples taken before the clock edge saw the kicks only after the reset had taken them back, at about a quarter of their size and with the opposite sign. The ramp-line record's crossings use the gate difference at the decision instant.

Reset crossing moved by the anti-eclipse floor
   Once the anti-eclipse floor was in, model_agreement at fast_hot read +1, +1 and +1 LSB with the unquantized results within 0.04 LSB. The pixel fit took the dark level at the clamp release, where the raised floor still lifts the column by 0.8 mV, so the model's column stood that much high through both windows and its reset crossing came 0.42 counts early, while the transistors' crossing sat 0.04 counts past a clock edge. The fit now takes the window level back from the reset probe along the drift, and the difference at the release is a parameter of its own (clamp_lift_v) that only the clamp sample sees. It reads -0.11, -0.30 and +0.47 mV at typical, slow_cold and fast_hot, since it also takes in the column's settling from the reset release, and model_agreement then read 0, 0 and 0 LSB at every corner.

A missing exposure stopped on its own message
   When the pixel run found no positive photocurrent for a code, the bench meant to name the dark column's drift, but the message used a list that the function never built, so the run ended on a NameError with a traceback instead of the bench's error. The list of column drops is now kept, and a unit test drives that case.

Model figures that no fault moved
   The C_ramp fault was caught by coupling_gain alone, a transistor bench. The model fits the same gain, but only inside model_agreement, whose rows compare the model with transistors that carry the same fault, so no row judged a model figure that the fault moves. The fit now has its own bench, model_fit, and its row model_ramp_gain holds the fitted ramp gain to the coupling limits. It reads 0.99967 at typical and 1.0995 with the fault applied (`signoff sim signoff/column.toml model_fit --corner typical`, core extracted). The bench costs about 6 CPU minutes a corner, nearly all of it the pixel run.

Pixel run dominated by seven idle cores
   The model's pixel run simulated seven whole columns with the clock stopped, and it took most of model_fit's 6 CPU minutes at typical. A run of the lit columns without their cores gave the same follower gain and photodiode capacitance, but its dark column lacked what the core's clamp release puts on the line, and clamp_lift_v read +0.29 mV for -0.11 mV at typical. The run now keeps one whole dark column for the dark terms and runs the seven others without cores. It gives clamp_lift_v -0.116 mV, column_dark_v 1.8919 V and follower_gain 0.83799 at typical, against -0.106 mV, 1.8917 V and 0.8380 before, and the pixel run takes 80 s on the clock. model_agreement then read 0, 0 and 0 LSB at typical and fast_hot, with the unquantized differences within 0.05 LSB (`signoff sim signoff/column.toml model_agreement`, core extracted).

CI over 30 minutes
   With the model bench in, CI on a clean clone took 34 minutes. signoff starts the benches in the order of the rows, and model_agreement, whose rows come late, started 15.6 minutes in and ran its six ngspice runs one after another for 13 minutes while five cores stood idle. It now runs its three block runs side by side and then its three conversions side by side (6.8 minutes at fast_hot, the same figures), and the Makefile runs the two signoff configurations side by side, so the core's own run fits in the column's tail. CI then took 33 minutes (commit d97b136), because the run is bound by CPU: the column's benches take about 200 CPU minutes, and the machine gave about seven cores' worth. Getting under 30 minutes needs about 30 CPU minutes less, for example from the 20 dark_offset samples (28 CPU minutes) or the three start-up runs (16), and is not done. With the ramp generator's benches, the conversion on its line, model_fit and two more faults, CI on a clean clone of commit 4b03b5c took 52.5 minutes and 297 CPU minutes (user plus system of .ci/run) on 8 cores, while other runs shared the machine. The conversions' cheaper calibration and shorter rows, the noise and kick-back decks and the model's pixel run without cores cut the old benches, but the generator costs about 200 time points a count in its phase generator (see Ramp generator), so its whole-row benches take 12 CPU minutes a corner and the conversion on its line about as much. CI stays over both aims.

Logic and flow
--------------

Hold repair out of buffers in the clock tree
   The 0.5 ns clock uncertainty also applied to hold, and with a 0.2 ns hold margin 33 endpoints stayed 0.38 ns short after 101 buffers (RSZ-0060). The uncertainty is now on setup only and the hold margin is 0.1 ns.

Clock period read as 0 by ABC
   The stock flow finds the period only in ``set clk_period`` or ``-period`` with a number. The SDC's variable is named clk_period.

Counter not kept as a module
   read_slang names modules by instance (``column_counter$column_logic.counter``), so SYNTH_KEEP_MODULES found no column_counter. The flow runs hierarchical synthesis with SYNTH_MINIMUM_KEEP_SIZE at 0, which keeps the counter apart for its power.

Fanout count crashing OpenROAD
   ``sta::max_fanout_violation_count`` ended OpenROAD with signal 11 on this design. The report script counts the VIOLATED lines of ``report_check_types`` instead.

Unknown outputs flagged while known
   In the logic bench, Icarus's ``$isunknown`` on the concatenation of result, code and the flags reported outputs that were all known. A small case did not reproduce it, so the bench reduces the vector with XOR and compares with ``1'bx``. The counter's own reset test, which calls ``$isunknown`` on single bits, was left as it is.

Ramp check of the sequenced row too tight
   At 0.2 mV the check of the bench ramp failed 18 counts, all from the column itself. The select step reaches the ramp line through the clamp (up to 2.1 mV at count 1), the exposure pulls the line 0.22 mV low through the coupling capacitors and 5 kOhm, and the 640 mV step back at count 425 settles over about 50 ns. The tolerance is now 0.5 mV, a quarter count, and those settling counts are skipped.

CI time
-------

CI is bound by CPU, so its length is the CPU that the benches take over their corners, samples and fault reruns, spread over the cores. Three quarters of it went into whole rows of the column with the counter in the loop: the three conversions at two ramp phases, the model's three conversions, the 20 dark_offset samples, the overexposed and eclipsed rows and the start-up runs. A row spends most of its time points within a few nanoseconds of the clock edges, where the comparator regenerates, and each Newton iteration costs about 0.6 ms, nearly all of it in the PSP models. The entries below say what was cut and what it moved.

The table gives each bench's CPU at typical (user and system, ``signoff sim`` of this branch beside one of the commit before it, at the same time on the shared machine, whose load moves single runs by about 20%) and how often a CI run makes it, with fault reruns and the core's own configuration. dark_offset is per sample. The CI column is the estimate, in CPU minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - ngspice runs at one corner, before and after
     - CPU at typical (s), before
     - after
     - Runs in CI
     - CI (min), before
     - after
   * - conversion_full
     - 3 calibrations, 2 rows; 1 and 2
     - 790
     - 458
     - 3
     - 39.5
     - 22.9
   * - conversion_mid
     - 3 and 2; 1 and 2
     - 543
     - 345
     - 3
     - 27.2
     - 17.3
   * - conversion_dark
     - 2 and 2; 1 and 2
     - 287
     - 166
     - 3
     - 14.3
     - 8.3
   * - dark_offset
     - 1 row
     - 136
     - 95
     - 20
     - 45.3
     - 31.7
   * - model_agreement
     - 3 block runs and 3 rows, 3 side by side
     - 1020
     - 783
     - 3
     - 51.0
     - 39.2
   * - overexposure, eclipse
     - 1 row each
     - 327, 306
     - 274, 267
     - 3 each
     - 31.6
     - 27.1
   * - startup
     - 3
     - 374
     - 280
     - 3
     - 18.7
     - 14.0
   * - power
     - 1
     - 240
     - 173
     - 1
     - 4.0
     - 2.9
   * - noise
     - 2; 3
     - 139
     - 35
     - 3
     - 6.9
     - 1.8
   * - kickback
     - 1 deck, 2 transients
     - 88
     - 50
     - 3 and 3 for the fault
     - 8.8
     - 5.0
   * - kickback_ratio
     - 1 deck, 2 transients
     - 130
     - 74
     - 3
     - 6.5
     - 3.7
   * - comparator_delay
     - 1 deck, 3 transients
     - 82
     - 57
     - 3 and 3 in the core's configuration
     - 8.2
     - 5.7
   * - coupling, swing, logic, flow, DRC, LVS
     - unchanged
     -
     -
     -
     - 8.4
     - 8.4
   * - all
     -
     -
     -
     -
     - 270
     - 188

The last CI run took about 250 CPU minutes, so the same run should now take about 175, and about 200 to 210 with the ramp generator's benches (25 to 35 more). What remains is mostly whole rows, whose time points sit at the clock edges. These figures are estimates from single benches, since no whole CI run was made on this branch.

Stopped clock still setting breakpoints
   The calibration columns ran with the row's clock at zero amplitude, and its pulse still set four breakpoints a count, so a four-column calibration took 7000 time points over 27 us where 1500 do. The calibration now drives the pixel lines from pixel_row_sources (benches/row_sources.sp), which has no clock.

Calibration aiming finer than its own noise
   The calibration ran up to three times, 30 to 110 s each, until one column landed within 0.02 LSB of the code centre, yet the conversions then sampled differences up to 0.05 LSB from it, because the clocked row and the stopped calibration run on different time grids. It now makes one run of a dark column and 13 lit ones 8% apart around the typical sensitivity, all without their cores, and interpolates the photocurrent through the three nearest. Without the core the drop of a column moves by 0.02 mV at a 0.5 V drop (0.01 LSB), and the run takes 10 to 30 s. A target outside the columns gets one more run around its estimate.

Rows running on past the crossing
   Every whole row ran 24 counts past its signal decision, which a mismatch sample needs when its offset decides up to 15 counts early. The rows now check the input difference before each edge from the decision on and stop two counts after it has turned positive, with the 24 counts as the limit. A row at nominal stops about 22 counts sooner, and the waveform up to that point is the same.

Truncation tolerance of whole rows
   At xtrtol=4 a row takes a sixth fewer iterations than at 2. At 4 the analog errors moved by at most 0.009 LSB (conversion_full at fast_hot, 0.065 to 0.075 LSB) and every code stayed the same. At 1, the XSPICE default, conversion_full at typical read 0.096 LSB, against 0.106 at 2 and 0.101 at 4, so the unquantized figures carry about 0.01 LSB of numerical noise whatever the tolerance. At 7 the same figure read 0.088, so the conversion decks take 4. The start-up and power decks, which have no XSPICE device and whose rows have wide margins, run at trtol=7, which took a third fewer time points and moved no decision count or failure (power by 0.06%). The power deck now runs through at 7, where it once stopped at a clock edge with the bare bias current source.

Fixed steps finer than the edges need
   The kickback and kickback_ratio decks took at most 0.2 ns steps over their 2.7 and 3.7 us runs, and the comparator noise deck 0.05 ns over 2.3 us, so most of their time points fell where nothing moved. The edges set finer steps of their own. At 1 ns the kick-back figures moved by at most 0.004 fC, and the runs took half as long. The delay bench's two search passes also take 1 ns steps and give the measured pass the same ramp levels. The noise bench's clocked core now runs alone in its own deck at 0.2 ns.

Noise estimate and the integration time
   The integration noise moved by 0.37% when the integration time moved by 2 ps (0.06%, typical), because the sinc squared window is sampled at each bin's centre on a grid of 20 points a decade, where its lobes fall. The bench's step moved the read noise by at most 0.0023 mV. Note that the integration time comes from two measures printed to 7 digits, so it is known to 1 ps.

Records
-------

Kick-back sweep lost its counter
   The sweep deck stopped with "vector wrong is not available", because a ``let`` vector belongs to the plot of its analysis and the reference transient opens a new plot. The decision result now crosses over with ``set``, and the second loop keeps its own count of failed measures.

Result line cut short
   ``signoff sim`` prints about 30 figures and then "and N more", so per-point figures were missing from the records. The record targets append the bench's own ``name = number`` lines from its log, and the plot reader checks them against the printed line.

No falling decision at -0.5 mV
   After a high decision the extracted core decided high again at -0.5 mV at typical and fast_hot (delay sweep), so its threshold for a falling decision lies between -0.5 and -1 mV at the gates. A conversion uses only the first high decision of each window, and a constant offset cancels in CDS, so it does not reach the code.

Ramp generator
--------------

Tail starved by its own mirror
   The first bias copied iramp with plain unit mirrors. The NMOS feeding the PMOS reference sat at about 0.6 V of drain voltage against 0.27 V on the diode, and DIBL gave the tail 55 uA for 40 (OTA swept open loop, typical). The input pair then carried all of the sinks' current, both cascodes were off and the output sat at vss. Every bottom device of the bias now sits behind a cascode at the fold-node drain voltage, and the tail is cascoded too.

Fold nodes too high
   With a cascode bias diode at about ten times the density of the cascodes, the fold nodes sat at 0.2 to 0.3 V and the gain collapsed below 0.35 V, where the 2x window runs. A recurrence of the charge per count on the OTA's static input error predicted 2 to 7 LSB of INL. A diode at about twenty times the density (1u/1.4u) puts the fold nodes at 0.10 to 0.12 V.

Gain near 230
   These devices have an intrinsic gain of about 30 in weak inversion at low drain voltage, and a longer channel barely raises it (a 16 um NMOS at 5 uA and 0.15 V shows 190 to 230 kOhm from L = 1 um to 4 um). With 15 uA in each cascode branch the gain was near 230. With 5 uA it is 260 to 340 over the corners (stability bench), and since slew is set by the sinks it costs no speed.

Window-start tap pumped by C1
   C1's top plate first returned to the window start in its charge phase, so the tap took C1 x vref every count (0.25 uA into 152 kOhm) and drifted 30 mV over the first 9 us (row deck at typical). The clamp step shrank with it. The top plate now goes to vss in the charge phase. Each packet is then C1 (vref + window start), and no switched charge reaches either tap.

Mirror pole at the slice load
   Top PMOS of 20u/2u put the mirror pole near 27 MHz, and the slice loop, which crosses unity near 11 MHz, had 66 degrees of margin at slow_cold. At 10u/1u it has 79 degrees, with no loss of gain.

Units with different drivers
   Unit a's switches were first driven straight from the phase gates and unit b's through its parking gates. Their edges differed, the two units left different charge, and the ratio over the reset window read 0.4974 (gain bench, typical). Both units now have the same gates in front of them.

Slope 4% high
   The top plate's own capacitance (its junctions and about 2 fF of wire) swings between vss and the summing node every count, and the summing switch leaves part of its channel on the plate. Together they added about 4% to each packet, 2.087 mV a count at typical with C2 at 704 units (ramp bench). C2 is now 735 units, so the slope is 2.00 mV at typical. The two units carry the same parasitics, so the ratio does not move.

Ratio set by the OTA's lag
   While the line ramps, the OTA's input carries the line current over gm, about 3.7 mV at 1x on 80 pF with a 40 uA tail and half that at 2x. Each packet is also taken before the summing node has recovered from the packet's own dip, about 1.7 mV at 1x. Both shortfalls are twice as large at 1x, so the ratio read 0.5022 at typical (ramp bench). With a 60 uA tail it reads 0.5019, 0.5020 and 0.5023 at typical, slow_cold and fast_hot, a thin margin. An 80 uA tail with the window start at 7/16 of vref moved the ratio over 64 counts up, not down (0.5013 at typical, ramp_gain), because the higher window start also removes the low-gain knee that had been shortening the 2x slope. That version was set aside.

Timestep too small with looser tolerances
   With reltol = 1e-3, or with the default trtol of 7 at reltol = 1e-4, ngspice stopped on a clock edge of the row with "trouble with node clk" (at 30.7 us and at 4.7 us, typical). The row decks keep the project's options (method=gear reltol=1e-4 trtol=2), which cost about 1.6 times the time points.

Window offset from the clamp step
   The line is still 58 mV above the window start when ramp_reset releases the reset window, 50 ns after the clamp step, since the OTA moves the 80 pF line by only about 8 mV in that time (ramp bench, typical). The summing node then falls to the window start with the line, and its parasitic capacitance (mostly the input gate; the offsets at the two gains put it near 0.16 pF) leaves that charge on C2, while the packets of the first counts come out large. In the signal window the release starts from a settled line. The reset window's line therefore sits -0.13 and -0.52 LSB below the signal window's at 1x and 2x at typical (-0.19 and -0.60 at fast_hot, ramp bench, window_offset figures), the same shift of the black level for every column. No row judges it. It would go with a faster slew while the reset switch is closed, or with a line held at the clamp level until each release, so that both windows start alike; the second changes the ramp's behaviour between windows.

Ratio over its limit at the fast, hot, 1.08 V crossing
   The crossing record reads a ratio of 0.5026 against 0.5025, with the 2x INL at 0.241 LSB (records/ramp_fast_hot_low.txt). At 70 C the weakly inverted input pair has less gm, so the lag that shortens the 1x packets grows, and at 1.08 V the output cascode's knee lifts the 2x window's first counts. It is listed, not mended: the OTA needs more gm for the same gate capacitance, or more gain at the bottom of its range.

Time points spent in the phase generator
   The row decks spend about 207 time points a count, and 170 of them fall in the 2 ns after each clock edge (gain deck cut at 2.5 us, 1x, typical, schematic). At every edge the clock buffer, the phase gate that turns off, its buffer, the 1 um delay inverter, the phase gate that turns on, its buffer and the switch drivers switch one after another over about 0.9 ns, and C1's bottom plate then charges from vref for another 0.7 ns. ngspice holds the step near 12 ps through that whole sequence. The depth of the chain sets the count, not the number of gates or the sharpness of their edges. At 2x, with unit b's four drivers parked, the count is the same (210). A 3 fF wire load on each of the 39 logic nodes slows every edge, so the chain lasts longer and the count rises to 239. A 0.2 ns bench clock edge (5030 points against 5023) and a largest step of 20 ns instead of 5 ns (4% fewer) barely move it. Delay inverters at l = 0.13 um save 12% but shorten the non-overlap gap, so that was not kept. A real cut needs a shallower phase generator, with the non-overlap taken from fewer sequential stages, and has to be checked against the ratio's margin at every corner. The cell is unchanged.

Conversion on the generator off its code centre
   The code-error benches put the column-line difference at a code centre of the bench ramp's 2 mV. On the generator the slope is its own (2.003 mV at typical, 2.011 mV at fast_hot), so the same exposure lands 0.3 LSB off the centre at code 128 at fast_hot (127.80 LSB for 128.5 x 2 mV), and the bound of 0.5 LSB plus the unquantized error no longer holds. The bench first runs the generator alone through the reset window and calibrates to 128.5 times that slope, and the figure takes the slope of the conversion's own signal window. The unquantized error then reads -0.10, +0.08 and -0.14 LSB at typical, slow_cold and fast_hot (generator_row in CI). At typical and fast_hot that is the generator's window offset: its reset window starts lower than its signal window, so every reset crossing comes late by the same amount.

Two bias references with one name
   The first conversion on the generator stopped with "device already exists", because the generator's reference sources and the column's bias_reference were both instantiated as Xreference. The generator's is Xramp_reference.
