# Design notes

Failures met while building the macro, each with its cause and the fix.

## DC sweeps needed gmin stepping at every point

The first ramp runs took about 5 CPU minutes each with stub drivers and would have taken close to an hour with the real ones, and the logs showed gmin stepping at most codes. signoff runs ngspice with `ngbehavior=hsa`, and in that mode a DC sweep solves every point with a full operating point from the initial guess instead of from the previous point. From zero, the bias loop of bias_gen and the drivers' latches and cross-coupled output stages do not converge by Newton, so most points fell back to gmin stepping. Plain ngspice solved the same sweep in about 2 minutes.

Fix, in two parts:
- The bench harness sets `.nodeset` on VBP and VBC at `vdd - 1.2 V`, close to the bias point at every corner, so the first operating point converges quickly.
- The static benches hold an XSPICE bridge that watches ground. With an event-driven instance in the circuit, ngspice takes its event-driven DC path, which warm-starts each sweep point from the previous one. A bridge on a live node (the clock pin, LEAF) toggled during source stepping and stopped the operating point with too many analog and event alternations, so it watches ground. Every nested sweep restarts from the initial guess at each outer step, so the tester sweeps one flat index instead of code and pointer.

A ramp run now takes about 2.6 CPU minutes (`signoff sim signoff/caddis_nest.toml ramp --corner ss_cold`, schematic). Nodesets on every driver node were tried first; they removed the gmin stepping but still took about 3.5 s a code.

## Transient benches were slow

The first step run took 6.6 minutes for 110 ns and the first sine run would not finish in 12 minutes. Sparse 1.3 spent most of each iteration factoring the matrix of about 2600 devices, and the XSPICE instances of the sine bench cut trtol to 1 for the whole circuit. The transient and DC benches now use KLU (not the noise bench, where KLU breaks .noise), the sine bench sets `xtrtol=7` to keep the analog default, and the step bench's maximum step is 50 ps. Settling moved by under 5 ps. A sine run now takes about 13 CPU minutes and a step run about 2.5.

## The encoder's 66-bit output vector did not build

`ngspice vlnggen` generates code that does not compile for a port wider than
64 bits, and the ngspice-45 shim reads ports of 33 to 64 bits with an `int` shift,
which gives wrong bits. The d_cosim wrapper therefore has three output ports of at
most 32 bits (lsb_on, units 63 to 32, units 31 to 0). Verilator orders ports by
width class and then by declaration, so d_cosim still sees one 66-bit list with
bit 65 first. A reversed output list makes the encoder's own deck fail, so the
order is checked.

## vlnggen exits 0 when the build fails

With a syntax error in the RTL, `ngspice vlnggen` printed the compiler errors and
returned 0, and make kept the old library. The Makefile rule now deletes the old
library first and fails when no new one appears.

## Dummy units doubled the parse time

The first unit_array held the 44 dummy units of the planned layout ring, with every
terminal on VDDA. They carry no current and changed no result, but they doubled the
parse time of every bench. They are left out of the schematic array and come back
with the drawn array, where LVS needs them.

## Switch pair dipped at ss_cold

The first full-circuit step run at ss_cold (`signoff sim signoff/caddis_nest.toml step --corner ss_cold`, schematic) settled in 1.58 ns against 4.0, and VBP moved 0.006 mV. The switching goals missed there: the units' pair current fell to 88.0 % of the unit (goal at least 90 %) and the quarter cell's common node moved 50.4 mV (goal at most 50). At tt the same bench gave 92.2 % and 40.9 mV. The driver's block deck had shown 94.7 % at ss_cold, because it judged a single driver with its own D timing, while the step bench switches all 65 cells at once from the register drive. The crossing of GP and GN sits too high at ss, so both switches are partly off together for a moment.

The waveforms showed a drop of the common node, not a rise: the incoming gate landed while the outgoing switch was still fully on, and at ss_cold the detector and the follower took about 120 ps to start the other output's rise. The dip in pair current was the rebound as the cascode recharged the node. The follower's supply node also collapsed by charge sharing at ss_cold. The fix resized the output stage and kept its structure: wider output nfets and longer output pfets, a stronger follower supply and a detector of twice the width at the same threshold. The step bench then gave, at tt, ss_cold and ff_hot, 23.9, 37.0 and 27.1 mV of node swing and 93.6, 92.4 and 93.5 % pair current, with settling of 1.34, 1.50 and 1.26 ns (`signoff sim ... step`, schematic). The drivers' block deck power rose from 0.37 to 0.45 mW for all 66.

## Unit source lengthened for the redraw noise

DEM turns every difference between subarray sums into white output noise, and at code 128 that term outweighs the thermal one. The first cut's source (four segments of W = 35, L = 5) gave a unit sigma of 0.26 % at ss_cold, where gm/I is highest, and a 99th-percentile part near 83 pA/rtHz of redraw noise. The budget of 47.9 pA/rtHz for the 99th-percentile part with about 13 pA/rtHz of thermal noise needs a unit sigma of at most 0.145 %.

In strong inversion sigma(I)/I falls as 1/L at a fixed W, so the segments were lengthened. A block deck of the bias generator and 64 unit sources at ss -40 C 1.7 V with the kit's mismatch models (five seeds, 64 units each, /tmp scratch deck, not committed) gave:

| L (um) | unit sigma, pooled | least source margin | replica sink margin |
|---|---|---|---|
| 5 | 0.26 % | 213 mV | 273 mV |
| 9 | 0.144 % | 161 to 176 mV | 216 mV |
| 10 | 0.131 % | 152 to 167 mV | 204 mV |
| 12 | 0.112 % | 139 to 157 mV | 181 mV |

L = 9 meets the budget on its mean, but the noise bench judges each run on the sigma of its own 64 units, which scatters by about 9 % from seed to seed, so L = 10 would miss the goal on roughly one run in ten. We took L = 12 (1680 um2 of source gate a unit, 2.4 times the first cut), which keeps 139 mV of margin at ss_cold. The bias sinks MD, MNR and MNB went from L = 4 to L = 8 at the same W/L, to cut their channel-length modulation against the 0.4 V that separates the diode's Vds from the replica sink's.

The full scale still sits low at ss_cold. The whole-circuit ramp of the CI run of commit 472b9af gives 1.948 mA at ss_cold (2.2 % under 1.992 mA, as before the change) and 1.988 mA at ff_hot, inside the goal of 1.992 mA within 5 %, so lengthening the sinks did not move it and their channel-length modulation is not the main cause. The cause is not found yet. A cascode on the replica sink is not an option either, because VBP is 0.30 V at ss_cold and a cascoded sink needs about 0.4 V with its margins.

## Noise analysis hung on zero source and drain squares

With nrd = 0 and nrs = 0 on every transistor (set in the first schematics), the .noise analysis of the whole core did not finish in 25 minutes at tt, while op and ac of the same deck took 25 and 42 s. BSIM4 resets a zero source or drain resistance to 1e3 mho in its noise evaluation and prints a warning for each device, and Sparse 1.3 then spent the run searching the matrix for pivots (a profile of the stuck process showed 82 % of the time in one column walk). The schematics now take the kit's default of 0.29 / W squares, and the same noise deck runs in 55 s (scratch copies of the noise bench at tt, schematic). The first guess of gmin or source stepping in the noise analysis's own operating point was wrong: with nodesets on every driver node from the code's known state the operating point converges directly.

## Wire plan from the floorplan

The estimated wire loads outside the drawn array come from a floorplan with their resistance, in one `WIRE PLAN` block of `.param` lines at the top of spice/clock_tree.spice. The switch row runs along the source matrix's lower edge with its 66 cells at a 10 um pitch, and each driver sits directly below its own cell, so the row of drivers is 660 um long and every GP and GN route below the array is a 10 um riser to its cell's pin. Each eighth of the row holds one unit of every subarray and has its own clock branch, and the half and quarter cells in the middle of the row have the LSB branch. The clock tree is two rows below the drivers: each leaf under its driver, each branch driver under the middle of its eighth, the group drivers under eighths 1, 3/4 and 6, the root under the row's centre, and the encoder below the tree.

| run | length | R at tt | C |
|---|---|---|---|
| CLK pin to root | 200 um of met3 | 31 ohm | 26 fF |
| trunk, root to groups 0 and 2 | 210 um each | 33 ohm | 27 fF |
| group arms | 10 um riser and two 80 um arms | 12.5 ohm an arm | 10.4 fF an arm |
| branch spine | 15 um riser and two 35 um halves | | 11 fF a branch |
| CK leaf | 15 um of met2 | 13 ohm | 2.0 fF |
| LEAF to the encoder, D runs | 100 um of met2 | 89 ohm | 13 fF |
| GP and GN, driver to its cell's pin | 10 um of met2 | 9 ohm | 1.3 fF |

Resistance uses the kit's own sheet resistance parameters, so it follows the res corner. Capacitance is taken as 0.13 fF/um and is not scaled with the cap corner. Group 1 carries the two eighths beside the row's centre and the LSB branch, and its arms, 50 um direct, are detoured to 80 um like the others (see the next section for why). The plan was first written for a 500 um array with one branch a subarray, stretched to the first drawing of 724 um, redrawn for column branches when the gate lanes were drawn (see "Gate lanes of one length"), and redrawn again for the switch row.

## Group 2 switched early

With the first wire plan (for a 500 um array), subarrays 6 and 7 switched 2.5 to 3.7 ps before the others at ss_cold (skew_ps 3.70 at ss_cold and 2.13 at tt, step bench on the schematic), because group 2's arm to the LSB branch was 37.5 um long against 60 um for the other arms. That arm now makes a detour to 60 um, and skew_ps fell to 1.79, 1.50 and 1.19 ps at ss_cold, tt and ff_hot.

## Turn-off later than turn-on

The first skew figures showed every pair turning off 8 to 12 ps later than it turned on (edge_skew_ps 8.1, 11.8 and 5.5 ps at tt, ss_cold and ff_hot against a goal of 3 ps). Nothing in the tree or the wires caused it. When CK rises, the latch's turn-off pull-down takes its gate from DB, which came from a minimum 0.42/0.42 inverter, and the write transistor's gate-source kickback pulled DB down to 1.60 V against 1.78 V on D, so X fell about 4 ps after XB would have. The input inverter is now 1.26/2.52 um, three times the nfet width. In copies of the whole-core step run this gave 1.93 ps at ss_cold and 1.11 ps at tt, and moved settling by at most 10 ps.

## Drawing the unit array

The array is drawn by layout/unit_array.tcl with the kit's Magic device generator: 10 by 11 tiles of 82.2 by 51.0 um (838 by 562 um with the bias strip on the left and the output spine at the centre), the 64 units in a common-centroid placement with two units of every subarray in each quadrant, the half and quarter cells beside the array's centre in the middle row, and 44 dummy tiles around them. Its own configuration (signoff/unit_array.toml, extraction with resistance) passes DRC and LVS and gives a systematic INL of 0.012 to 0.013 LSB, a source supply spread of 0.019 mV, a spread of the subarray means of 0.0014 mV and 0.14 to 0.18 pA/rtHz of redraw noise from IR drop (`signoff run signoff/unit_array.toml` on the drawing with gate lanes, extracted with resistance). The failures met on the way:

- The kit's generator shifts the channel 0.18 um off the cell's origin when the gate is contacted on one side only, so segments landed low and gate contacts broke spacing rules. The script reads each generated device's channel position back and places by it.
- Tile cells saved as .mag files in the working folder were loaded again by the next run and doubled every device. The script keeps its cells in memory and writes only build/layout/unit_array.gds.
- Magic refuses a parent's contacts that partly overlap a subcell's, so the via stacks sit beside each device's own contact column.
- Latch-up rule LU.3 gave 1040 errors, because 35 um segments tapped only at the top of the tile leave diffusion more than 15 um from an n-tap. Tap columns now run down both tile edges and between the middle slots.
- The first resistive extraction had 538k resistors, took about 8 minutes and left the bench unable to finish. Fewer vias at the strip ends cut it to 339k, and a separate n-well per tile instead of one under the whole array cut it to 31k resistors and Magic's extraction from 5.5 to 1.8 minutes. Cutting the contact coverage to 20 % was tried and reverted, because it moved the quarter cell's source supply by 0.5 mV.
- With two units in each quadrant and the column pairing that equalises the bus lengths, no placement on this grid cancels a round bowl exactly: the subarrays' sums of squared distance from the centre range from 0.84 to 1.16 of their mean. The measured subarray spread shows that this does not matter here.

## Gate lines of the drawn array overload the drivers

With the drawn array extracted (capacitance only) in place of the schematic, the step bench at tt gave settling of 10.6 ns, 302 mV of node swing, 60 % pair current, skew_ps of 598 ps and edge_skew_ps of 124 ps (`signoff sim signoff/caddis_nest.toml step --corner tt` with the array's layout key set). The extraction puts 100 to 160 fF on every GP and GN line, which run up to 640 um from the pins at the bottom edge to units spread over the common-centroid placement, against the 10 fF that the drivers' output stages were sized for (switch gate and a 20 um stub). Both outputs of a driver then move slowly together, the pair turns off for hundreds of picoseconds and the low crossing is lost. The fix belongs in the driver, which needs output stages about ten times stronger or a buffer per line, and it is not made yet, so the DAC's configuration still simulates the schematic array (signoff/pending, array_in_dac). IOUTP and IOUTN carry 2.8 pF each in the drawing, against the 0.57 pF of the removed estimate.

## Ramp seeds that lost the warm start

A review's CI run saw the ramp at tt with seed 3 fall into gmin stepping at 64 of its 256 codes, which took that run to 21 minutes. On the present netlists (L = 12 sources, the kit's source and drain squares) that was not reproduced: a ramp at tt with three seeds before the change below needed gmin stepping once in one seed's log, with nothing else, and no later run showed it again. That one event came from the sweep's first operating point, which started from the bias nodesets alone. The ramp and tester decks now include nodesets on every driver node at code 0 and pointer 0 (benches/sweep_nodeset.spice, written by benches/nodesets.py), and every ramp, tester and noise run prints op_aids, the count of operating points in its log that needed gmin or source stepping or a transient, with a goal of 0. The CI run of commit 472b9af counted 0 in all 15 ramp, 5 tester and 15 noise runs with seeds, so the cause of the original seed's behaviour was not found, only its symptom guarded.

Two attempts at line buffers were made after the CI run of commit 472b9af and were not kept. Both put two inverters after each of the driver's outputs (1.5/3 um, then 8/16 um, L = 0.15) and were run with the drawn array in place (`signoff sim ... step --corner ss_cold`, extracted array):

- With the detectors MS* on the buffered lines, a line rose only about 600 ps after the other had fallen, so both switches conducted together for that long. The step bench gave settling of 4.13 ns (limit 4.0), 159 mV of node swing and 35 % pair current, and the skew measurement refused the pairs, whose gates sat together near 0 V and crossed twice.
- With the detectors on the buffer inputs, the step bench's operating points at ss_cold failed gmin and source stepping and fell back to a transient operating point; the run was stopped after 16 minutes.

With the first attempt the sine bench at tt gave 0.042 LSB of error and 7.2 mW (the gate lines alone add about 2.5 mW), and a sine run took 19 minutes, so the drawn array in the DAC would also take CI well past its 30-minute aim. The next step is the driver's own output stage and its nodesets, or latches placed beside the units so that only data and clock cross the array.

A third attempt (after the CI run of commit 1baae7b) scaled the driver's output section for the drawn lines instead of adding buffers behind it, and was not kept either. The latch nodes X and XB went through two inverters each (0.42/0.84 then 1.26/2.52 um) so that the larger stages do not load the latch; the NAND stages AP and AN went to four times their width, the output inverters to 6.0/5.0 um (ten times), the followers to 4.2 um, their supply pfets to 4.2 um and the detectors to 9.6/3.36 um, with the same lengths and the same crossing logic.

- Whole core with the drawn array (`signoff sim ... step --corner tt`, extracted array): settling 3.38 ns (limit 4.0), but 198 mV of node swing, 54.7 % pair current, skew_ps 73.7, edge_skew_ps 18.5 and a VBP kick of 0.19 mV. At ss_cold and ff_hot the step's operating points failed gmin and source stepping and fell back to a transient operating point; both runs were stopped after 12 to 18 minutes.
- A block deck (one driver, one unit cell, lumped line capacitance, ideal VBP and VBC from the tt run; kept outside the repository) separated the causes. With 40, 150 and 210 fF to ground and no other coupling, the scaled driver gave 89.8, 94.0 and 95.0 % pair current and 36, 17 and 15 mV of node swing at tt. With 23 fF to ground and 93 fF between GP and GN, as on the longest drawn pair, it gave 71.7 % and 216 mV, and the unscaled driver 84.0 % and 358 mV.
- The cause is in the drawing, not only in the driver. The GP and GN tracks of one control run side by side at 0.3 um spacing for up to 640 um, so the largest part of each line's load is its own partner (37 to 57 fF on average per subarray, 93 fF on the longest). When one gate falls, the partner that the driver holds at a rail is kicked by about the same amount, and the conducting switch's common node moves with it. The drawn lines also differ between subarrays: without the partner, the mean GP load is 48 to 72 fF per subarray, and at the scaled driver's 0.5 ps/fF that alone is about 12 ps of subarray skew against the goal of 7 ps.

The array therefore needs a drawing change before any driver can close the switching goals on it: the GP and GN tracks apart or shielded, and the same mean load in every subarray, or the latches and drivers beside the units, where only the data and the clock cross the array. The drawing was changed next (see "Gate lanes of one length").

## Gate lanes of one length

The first drawing ran each control's GP and GN side by side from the channel under the array to its pins in control order, so the lines differed from 100 to 160 fF and the largest part of each was its own partner. The array now carries its gate lines in lanes: each tile column holds 18 metal2 lanes between 19 VDDA shields at a 0.6 um pitch, every shield drops to the n-tap bar of every tile it crosses, and every lane runs the whole height of the array from its pin at the bottom edge past its own unit's finger. Every line then has the same length and the same neighbours, and its partner is behind a shield. The channel is gone, the tiles are 11.4 um wider and the array is 838 by 562 um.

Since a pin now sits under its unit's column, the drivers sit under the columns too, and each clock branch serves one column instead of one subarray. Every subarray has two units in each of four columns, so a slow column moves every subarray of its kind (0 to 3, or 4 to 7) together, and the groups were rearranged so that the LSB branch and the encoder's LEAF sit under the spine.

- The capacitance-only extraction that the DAC simulates (`signoff extract signoff/caddis_nest.toml unit_array`) gives 116.6 to 118.4 fF on every GP and GN line, of which 102 fF is to VDDA, at most 3.2 fF to all other gate lines together, and about 1.3 fF to each output.
- With the unchanged driver the step bench at tt gave skew_ps 1.87, but settling 8.86 ns, 125 mV of node swing, 76.4 % pair current, edge_skew_ps 7.30 and a VBP kick of 0.23 mV (`signoff sim ... step --corner tt`, extracted array), so the driver still needed its output section sized for about 130 fF.
- A driver sized in a block deck for these lines (tests/cases/driver_line.sp: one driver, one unit cell and a lumped line) was tried in the whole core on the drawn array, and it is not kept yet. Its latch nodes went through two inverters each (0.84/1.68 then 3/6 um), the NAND stages to 4.5/9 um, the output inverters to 13.75 um nfets and 4/0.2 um pfets, the followers to 8 um with 16 um supply pfets and the detectors to 14/7 um. At tt the step bench gave settling of 3.25 ns, 21.4 mV of node swing, 88.7 % pair current (goal 90), skew_ps 0.28, edge_skew_ps 0.50 and a VBP kick of 0.26 mV (goal 0.05). At ss_cold the transient stopped on a time step too small, and at ff_hot the first operating point failed gmin and source stepping even with nodesets on the new latch buffers (`signoff sim ... step`, extracted array, in a copy of the repository).
- The extraction points to the lanes for the VBP kick, which the unchanged driver showed too (0.23 mV). Every lane crosses the VBP and VBC rails of nine rows on metal3, about 1 fF to VBP a line, and the make-before-break order lets every falling line move before its partner rises, so a full-scale step puts about 0.12 pC on VBP for the first few hundred picoseconds. The GP lanes also couple 10 fF more to VBP in all than the GN lanes, which fits the step of 0.08 mV that the bench's VBP shows after each edge and that the bias generator restores only slowly. Feeding VBP and VBC to each column from above the lanes' ends, so that no rail crosses a lane, should remove both. It is not drawn yet.

- A fifth attempt (after the CI run of commit 015759b) sized the driver in the same block deck for 80 to 150 fF at every corner and is not kept either. X and XB went through two inverters each (0.84/1.68 then 3/6 um), the NAND stages to 4.5/9 um with L = 0.15, the output inverters to 14 um nfets and 5/0.2 um pfets, the followers to 9 um with 20 um supply pfets and the detectors to 11/7.5 um. In the block deck it kept 93.3 to 95.1 % pair current, at most 30.5 mV of swing and at most 0.6 ps between turn-on and turn-off at the three corners, with 0.28 to 0.30 ps/fF of delay slope, and it drew 89 uA at 100 MHz against 29.5 uA for the present driver. In the whole core on the drawn array at tt it gave settling of 3.38 ns, 26.3 mV of swing, 89.1 % pair current, skew_ps 0.26, edge_skew_ps 0.91 and a VBP kick of 0.26 mV, and its operating points at ss_cold and ff_hot needed gmin stepping (`signoff sim ... step`, extracted array, in copies of the repository). The block deck's lumped line has no lane resistance, which may explain the lower pair current in the whole core.

The drawing change solved what the first three attempts could not: the subarrays now switch within 0.3 ps of each other and every pair's edges agree within 0.5 ps at tt. What remained was a driver for about 116 fF that converges at every corner and the VBP feed, both described next.

## Drivers for the lanes and the bias feed above them

The driver of the fifth attempt is kept, with two changes, and the DAC's configuration now simulates the drawn array (capacitance-only extraction) in every bench.

- The VBP kick came from the rails, as the extraction suggested. VBP and VBC now come down from metal3 rails above the array top, which the lanes never reach, on one metal2 feed per column left of its lanes, through the gate stack of slot 2 and the cascode stack. Each tile keeps a VBP rail that ends 7 um before its lanes, and a VDDA metal1 strip separates the switch's GP stub from the VBP gate strip of slot 3, which alone coupled 0.1 fF to every GP line. In the capacitance-only extraction a line now couples at most 0.03 fF to VBP (0.82 to 0.99 before) and 0.02 fF to VBC, the GP lines together 1.65 fF to VBP against 0.32 fF for the GN lines (64.7 and 54.7 before), and every line carries 115.0 to 116.7 fF. The array is 838 by 568 um, and signoff/unit_array.toml passes with the same INL, supply spread, subarray spread and IR redraw noise as before. The step bench's VBP kick fell from 0.26 to 0.022 to 0.024 mV at the three corners, and the settling from 3.38 to 2.65 ns at tt (`signoff sim signoff/caddis_nest.toml step`, extracted array).
- The follower supplies GPE and GNE float between two off devices in the state where their follower is not used. At -40 C their leakage sets nothing, and at tt and ff they sit near VDDD, so no one nodeset suited every corner: with a guess of VDDD/2 the operating points converged directly, but two step transients then stopped on a time step too small at 0.1 fs, and with the rest of the driver's internal nodes also set, tt needed gmin stepping while ss_cold did not. A keeper pfet of 0.42/2 um on each supply (5.8 uA at tt with the supply at 0 V, against the 20 um supply pfet) now holds the floating supply at VDDD, which is where its charge sat in the transient anyway. The block deck's figures did not change (94.7 % pair current at 110 fF, tt), and with nodesets of VDDD on both supplies every operating point of the step bench converges directly at the three corners.
- The planted fault swapped_switch_gates swapped GP and GN of unit 17 in spice/unit_array.spice, which the DAC no longer simulates once the drawn array is in place, so the sign-off run of commit afeba1b reported that function_typical did not go from pass to fail. The fault now swaps the gate routes of that unit in spice/caddis_nest.spice, and the CI run of commit a930a31 caught it.
- Three step runs started beside a ramp and a noise bench with its seeds on this 23 GB machine had seven ngspice runs killed for memory (the kernel's log); each whole-core run on the drawn array holds up to 2.7 GB. The Makefile's budget of 3 GB a run already keeps signoff within the free memory.
- The step's operating point at code 255 started from the nodesets of code 0 and needed gmin or source stepping. The step bench now takes the nodesets of benches/step_nodeset.spice, whose levels follow a parameter step_final, and runs the code-255 operating point after the transient with step_final = 1 and a reset.

Pair current stays short of its goal of 90 % on the drawn array: 89.4 % at tt, 89.5 % at ss_cold and 86.6 % at ff_hot, on the quarter cell's turn-on edge. The least current falls during the falling gate's edge, before the crossing, when the switch that turns on draws its channel charge from the common node and the switch that is still on loses current. The block deck gives 92 to 95 % for the same driver, and the extracted common node carries only 5.3 fF of wiring, so the block deck misses part of the cause and could not be used to tune further. In the block deck a slower output stage (14 to 9 um) lifted tt and ss_cold to 95 to 96 % but dropped ff_hot to 83 to 87 %, and weaker detector pfets raised the node swing to 45 to 66 mV, so neither was taken into the whole core. The goal is listed in signoff/pending with these figures.

The whole sign-off run on the drawn array (`signoff run signoff/caddis_nest.toml` on commit afeba1b, 45 minutes with six runs at once) met every row but power: 12.19 mW at tt against the limit of 10 mW, where the schematic array with its own drivers gave 4.81 mW. The lane drivers draw about 90 uA each at one transition a clock in the block deck, against 29.5 uA before, and DEM switches about half the elements every clock. The lanes themselves take only about 0.4 pJ of the 1.6 pJ a transition, and the rest is the driver's own stages. One attempt in the block deck (unit cell with 5 fF more on the common node) cut the follower supply pfets from 20 to 8 um, then halved the detectors, then narrowed the latch buffers and NAND stages. It saved 12, 15 and 17 % of the driver's current, but the pair current fell from 93.8 to 88.3, 86.9 and 87.9 % at tt and the node swing rose to 35 to 43 mV, so none was taken. Power is listed in signoff/pending. A driver that lowers its internal swing or shares its output stages' charge is the next step, since the output stage alone cannot shrink without losing the low crossing.

## Model bench

The model bench takes every element's current from the tester procedure on a DC sweep of the whole core (the 136 tester points and 64 further codes 4k + 3 at pointer 0, the latches transparent through the frozen decoder), and each element's delay and glitch charges from a 60 ns transient of the whole core in which every control turns on and off at pointers 0 and 4. The delay is the halfway crossing of the element's own IOUTP switch current after the CLK pin's rising edge, and each output's charge is what flows in that clock period beyond an ideal step at that delay, so that the model's period average equals the integral of the simulated current whatever the waveform. A run takes about 70 s (sweep about 30 s, transient 31 to 37 s, Icarus 6 s).

- The first sweep at ss_cold with mismatch seed 2, on a deck of the array and the bias generator alone, returned 57.6 A at one point (code 0 at pointer 1), which the recovery turned into an element current of -5.8e7 A. KLU had accepted a wrong solution without a message. The bench now refuses any point whose IOUTP and IOUTN sum is more than 2 % from the median, so such a point fails the run instead of entering the model.
- That array-only deck drew a different part from the noise and tester benches for the same seed, because ngspice draws every device's mismatch in turn from one seeded sequence, so a deck with other devices draws other values: at tt the model's mismatch redraw noise for seeds 1 to 3 was not the noise bench's dem_pa. The sweep now simulates the whole core with the drivers' nodesets and KLU, as the tester bench does, and gives 10.08, 16.15 and 16.79 pA/rtHz against the noise bench's 10.15, 16.24 and 16.76 (`signoff sim ... model --corner tt`, schematic, three seeds). The sum check above stays.
- The first redraw-noise figures included the first sample after the model's reset, in which every element switches out of IOUTN. It counts for 115 pA/rtHz against 34.5 without it, so the bench drops the first 8 samples of the hold.
- The encoder draws its pointer and rotation from an LFSR that leaps 15 steps a clock, so every bit of a draw is the XOR of two bits of the two draws before it. The draws are independent in pairs but not in threes. Redraw noise from mismatch depends on one draw and is not affected, but skew noise depends on two consecutive draws, and the simulated sequence then lies up to 7 % from the closed form, which assumes independent draws. The bench prints both (dem_noise_pa and dem_noise_closed_pa, skew_noise_pa and skew_noise_closed_pa), and the rows are judged on the simulated sequence.

## Redraw noise of the switching times

With nominal devices the model bench gives 3.3 to 3.9 pA/rtHz of skew noise at the three corners, the systematic part from the clock tree and the wires. With the mismatch seeds it gives 7.1 to 19.7 pA/rtHz (tt 9.2 to 13.6, ss_cold 15.6 to 19.7, ff_hot 7.1 to 10.0), against the goal of 10 (`signoff sim signoff/caddis_nest.toml model --corner tt,ss_cold,ff_hot --samples 3`, schematic). Splitting the measured effective delays of two ss_cold seeds showed that the noise comes from the spread of the eight subarrays' mean delays (about 4 ps rms), which is the units' random spread of 12 ps on turn-on and 8 ps on turn-off averaged over eight.

The cause was found with a block deck of 40 drivers, each with its own unit cell and mismatch, at ss_cold with ideal bias (kept outside the repository), and then with a 10 mV gate offset on one device at a time. The two switches of the pair dominate: the turn-on effective delay moves 0.85 ps for every mV of threshold difference between them (0.31 ps/mV on turn-off), against 0.2 ps/mV for the driver's largest contributors (MOPN, MAPP1 and their GN-side twins). At the low crossing both gates sit near 0 V while the current moves from one switch to the other, and the gates separate at only about 1.2 mV/ps there, so the current's share during the transfer follows the switches' threshold difference. With the lvt switches' 8 to 10 mV of threshold sigma this alone is about 11 ps.

Three attempts on the driver, each judged on the block deck's turn-on spread, least pair current and largest common-node swing (base: 14.3 ps, 91.2 %, 43.5 mV):

- Twice the width of one device group at a time (latch, NAND stages, output stages, detectors): 13.7 to 15.2 ps, no change beyond the estimate's own scatter.
- Detector thresholds raised and NAND lengths cut from 0.65 to 0.3 um, so that the second gate starts to rise earlier: 12.1 ps at best, pair current 88 to 90 %.
- A faster start of the second gate's rise (follower at L = 0.15 and up to six times wider, detector pfet doubled, output pfets at L = 0.15): 11.8 ps at best, but pair current fell to 60 to 81 % and the node swing rose to 84 mV, because both switches then turn partly off together. Only the output pfets at L = 0.15 with the wider detector pfet kept the goals (13.4 ps, 90.6 %, 42.3 mV).

Switches of four times the area (W = 8, L = 0.7) gave 12.7 ps, because the larger gate slows the transfer by as much as the lower threshold sigma gains. None of these was kept. Halving the spread needs a crossing at which the two gates move apart quickly while the current transfers, such as a reduced-swing gate drive whose low level sits near the switches' threshold, which changes the driver and its switching goals at every corner. The goal stays in signoff/pending with its figure, and the datasheet adds the skew noise in RSS to the noise row's figure.

## DEM gain

The stretch row asks DEM to raise the model's SFDR by 6 dB over the frozen pointer. Over the nine seeded model runs the gain is -0.05 to +0.04 dB. With the pointer frozen the record already gives 66.9 to 67.1 dBc, and the codes of the record alone, quantised to 8 bits, give 67.4 dBc (`caddis.model.sfdr_dbc` on `caddis.model.sine_codes(1843)`), so the largest spur is the quantiser's and no mismatch spur is left for DEM to spread. A unit sigma near 0.1 % puts the mismatch spurs some 20 dB below that. DEM does spread a systematic error: with the weak clock branch of the planted model fault (subarray 3 switching 91 ps late), the frozen pointer falls to 60.2 dBc and DEM restores 67.8 dBc, a gain of 7.6 dB. A gain on the clean design would need larger mismatch, which the noise row forbids, so the row stays unmet and is listed in signoff/pending.

## DEM gain on the switch row

Three attempts at the stretch row's 6 dB, on the model with the element currents, delays and charges of the CI run of commit 7615da5 (scratch script calling caddis.model on the model bench's parameter files; the design is not changed):

- The sign-off runs themselves: over the nine seeded model runs the gain is -0.05 to -0.01 dB, with the frozen pointer at 66.96 to 67.13 dBc, and at nominal devices at most +0.003 dB.
- Other signal bins: for 1843/4096, 1031/4096 and 409/4096 fs the codes of the record alone, quantized to 8 bits, give 67.40 dBc each, and with the currents of ss_cold seed 3 (the lowest SFDR) the gain at 1031/4096 fs is 0.04 dB. The quantizer's spur caps both DEM on and frozen on every record.
- The units' deviations from their mean scaled up by k, with the same delays and charges (ss_cold seed 3, unit sigma 0.134 %):

| k | unit sigma | DEM on, 1843/4096 | worst frozen | gain | gain at 1031/4096 |
|---|---|---|---|---|---|
| 1 | 0.134 % | 66.91 dBc | 66.96 dBc | -0.05 dB | 0.04 dB |
| 3 | 0.40 % | 66.80 dBc | 62.97 dBc | 3.83 dB | 1.12 dB |
| 10 | 1.34 % | 66.40 dBc | 53.90 dBc | 12.50 dB | 11.33 dB |
| 30 | 4.02 % | 65.15 dBc | 44.80 dBc | 20.36 dB | 20.93 dB |

DEM works in the model: once the mismatch spurs rise above the quantizer's, it spreads them and gains 4 to 20 dB. A 6 dB gain needs a unit sigma of roughly 0.5 %, nearly four times the present one, which the noise row forbids (its 99th-percentile part needs at most about 0.145 %). The row stays unmet and listed in signoff/pending, and the design is not made worse to show a gain.

## Source matrix and switch row

The unit array is drawn as a source matrix above a row of 66 cascodes and switch pairs (layout/unit_array.tcl). The matrix holds every source segment and a ring of dummy segments in one n-well, on a grid of 35 slots of 20 um by 11 tile rows of 40.4 um: the ring, unit rows 0 to 3, the LSB row, unit rows 4 to 7 and the ring. A unit fills four neighbouring slots of one tile row, with the drains of slots 0 and 1 (and of 2 and 3) facing each other. The row's cells have a pitch of 10 um, half a slot, so every unit column stands over its own eight cells. Because the half and quarter cells take the two middle cells, the matrix has a centre column of dummy slots between unit columns 3 and 4. In the LSB row that column holds the quarter cell's segment at the matrix centre, and the half cell's two segments sit in the slots on either side, so the LSB row keeps the same slot grid. The script stops unless every subarray, every ULSB pair (units 2m and 2m + 1 of one subarray), the half cell and the quarter cell have their centroid at the matrix centre within 0.01 um. A single unit fills one tile and cannot have its centroid there.

Each element's drains join on a metal1 bar under its tile, and one metal2 line of 0.2 um drops from that bar straight to its cascode. The line of cell q runs at x = 10 q + 25 um, over the channels of the segments below it, 5 um from their centres. No gate line or clock enters the matrix. VDDA reaches the strips through one via patch a strip to a metal4 band along each tile row and through one via4 patch a slot to the metal5 mesh, fed at the centre. VBP runs on a metal3 rail under every tile row, joined by spines outside both ring columns. The switch cell stacks, from the row's bottom edge up, the GP and GN pins, a p-tap row, the switch pair with its gates contacted at the bottom, the IOUTN and IOUTP buses on metal3, the cascode, the VBC rail and the row's n-tap bar. The pair is mirror-symmetric about the cell centre, where the common node rises to the cascode drain. An n-tap column on every cell edge keeps the switches within the latch-up distance of a tap.

| part | size or position |
|---|---|
| source matrix | 700 by 444.4 um, lower left corner at (0, 30) |
| switch row | 660 by 30 um, cell q from x = 10 (q + 2) to 10 (q + 3) um, y = 0 to 30 um |
| GP and GN pins of the element in cell q | metal2, x = 10 q + 22.5 and 10 q + 27.5 um (0.5 um wide), y = 0 to 0.5 um |
| IOUTP and IOUTN pins | metal3 on their buses at the row's centre, x = 349 to 351 um, y = 12.8 to 15.8 and 9.2 to 12.2 um |
| VBC pin | metal3, left end of its rail, x = 19 to 21 um, y = 25.0 to 26.4 um |
| VBP pin | metal3, foot of the left spine, x = -4 to -2 um, y = 31.8 to 33.0 um |
| VDDA pin | metal5 at the matrix centre, x = 348 to 352 um, y = 250.9 to 254.9 um |

The capacitance-only extraction (`signoff extract signoff/caddis_nest.toml unit_array`, every capacitor on the net summed) gives the loads below. The gate lines carry wiring only, the switch gate comes on top, and the GP and GN lines of one pair agree within 0.013 fF.

| net | least | largest |
|---|---|---|
| 66 source lines | 36.5 fF (quarter cell) | 87.0 fF (unit 12, top unit row) |
| 132 GP and GN lines | 0.74 fF | 0.91 fF |
| IOUTP | 270 fF | |
| IOUTN | 245 fF | |

`signoff run signoff/unit_array.toml -j 2` passes in 3 min 5 s on an idle machine and 3 min 25 s beside other runs. Magic's extraction with resistance takes 73 to 83 s and writes 175 270 resistors, and the pex check takes 137 to 156 s. The bench gives an INL of 0.0024 to 0.0030 LSB, a source supply spread of 0.020 to 0.021 mV, a spread of the subarray means of 0.0021 mV and 0.47 to 0.57 pA/rtHz of IR redraw noise over the three corners. The failures met on the way:

- The first source line via sat below the quarter cell's cascode, whose W of 2 um ends above it, so the line missed the source strip: LVS found the quarter cell's cascode source open and DRC a metal1 spacing error. The via now sits at the top of the cascode, where the source strips of all three widths reach.
- The longest source line carried 104 fF (64 fF to VDDA and 32 fF to VBP). A metal4 band only over the strips' via patches instead of over most of the tile brought it to 97 fF, lines of 0.2 um instead of 0.4 um to 92 fF, and drain strips of the device's own width above their foot with a drain bar of 0.5 um to 87 fF. A line from the lowest unit row carries 49.7 fF, and each further tile row that a line crosses adds about 4.7 fF.
- The bus check first asked every subarray to tap each bus at the centre on average, which failed (3.17 um to the left on IOUTP), because the cells are repeated, not mirrored, so every IOUTP drain sits left of its cell centre. The subarrays agree with each other exactly, so the check stops the script when their sums of tap offsets differ. The sums of unsigned distances to the tap, the bus length that each subarray's current runs along, did not agree on the first row order: in the left half the even subarrays' units sat on even cells and the odd ones one cell nearer the centre, so the sums were 1400 um for the even subarrays and 1320 um for the odd ones on both buses. The two outer eighths on either side now swap neighbouring rows (the unit of matrix row r goes to position r xor 1 of its eighth), which moves every even subarray one cell nearer the centre there and every odd one a cell out, so every subarray's bus length is the same, and the script stops when the lengths differ as well. The source lines are unchanged in length, since each still drops inside its own unit column.
- One n-well under the whole matrix did not repeat the resistor count of the first drawing, because the tap bars and columns are contacted in short patches (one a slot on each bar, three a column), each strip has one via patch and each slot one via4 patch a tile row. The first passing run, with the metal4 band over most of the tile and the wider lines, gave a supply spread of 0.014 mV and a subarray spread of 0.0008 mV, so the narrower band costs little.
- The p-tap row under the switches belongs to no port, since the array has no VSS. It ties only the substrate, which the extraction names untied_substrate, and DRC and LVS accept it. The drivers' own p-taps below tie it to VSS in the macro.

## Drivers for the switch row

With the switch row, every GP and GN line is at most 30 um of metal2 above its driver, about 30 ohm and 4 to 12 fF of wire beside the switch gate (about 7 fF), so the lane driver is sized down again. The block deck tests/cases/driver_line.sp now loads each output with a pi section of 30 ohm and 4, 8 or 12 fF of wire ahead of the unit cell's switch gate. Per load it prints the driver's energy per transition (its own supply over four whole cycles, one transition each), the leaf inverter's energy over the same cycles, the gates' separation rate d(v(gp) - v(gn))/dt at the instant the two switch channel currents are equal (the worse of turn-on and turn-off), pair current, common-node swing, edge skew and the delays from CK.

The driver keeps its latch, latch buffers, NAND stages, followers and detectors. Its sizes (W/L in um, GN side the same):

| devices | role | before | now |
|---|---|---|---|
| MIXN/MIXP, MIBN/MIBP | latch buffer, first inverter | 0.84/1.68 | 0.42/0.84 |
| MBXN/MBXP, MBBN/MBBP | latch buffer, second inverter | 3/6 | 0.84/1.68 |
| MAPN1, MAPN2 | NAND stack | 4.5, L = 0.5 | 0.84, L = 0.15 |
| MAPP1 | NAND pull-up | 9 | 1.68 |
| MOPN | output nfet | 14 | 2 |
| MOPP | output pfet | 5, L = 0.2 | 1, L = 0.2 |
| MEPP | follower supply | 20 | 1.68 |
| MFPN | follower | 9 | 1.3 |
| MSPN | detector nfet | 11 | 1.68 |
| MSPP | detector pfet | pfet_01v8 7.5/0.15 | pfet_01v8_lvt 2/0.35 |

The latch, its keepers, the supply keepers MKPE and MKNE and MAPP2 are unchanged. No net was renamed, so the nodesets of benches/nodesets.py still cover every driver node.

The detector sets where the rising gate starts, and with it the crossing. A pfet_01v8 detector trips only once GP is below VDDD - |Vtp|, which is near 0.55 V at ss_cold and near 1.15 V at ff_hot, so the rise starts too late at ss_cold and too early at ff_hot. A late rise leaves the common node pulled down by the falling gate and the pair current dips while it recovers. An early rise crosses at 100 to 150 mV at ff_hot, where the common node sits at only 0.62 V and a 10 mV rise of the node costs about 10 % of the pair current. The lvt detector pfet trips well above the falling gate's landing at every corner, and the wider detector nfet then holds the trip point near the nfet threshold, which is lower at ff_hot, so the crossing moves the right way at both corners.

Figures of the final deck (`ngspice -b driver_line.sp` in tests/cases for tt, and the same deck with its three corner lines changed by sed, run from tests/cases, for ss_cold and ff_hot). Each cell gives the range over 4, 8 and 12 fF of wire. The supply current is at 100 MHz with one transition a clock.

| figure | goal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| driver energy per transition (pJ) | | 0.215 to 0.238 | 0.192 to 0.207 | 0.267 to 0.298 |
| leaf inverter energy per transition (pJ) | | 0.018 | 0.016 | 0.023 |
| driver and leaf (pJ) | at most 0.55 at tt | 0.233 to 0.256 | 0.208 to 0.223 | 0.290 to 0.321 |
| driver supply current (uA) | | 11.9 to 13.2 | 11.3 to 12.2 | 14.1 to 15.7 |
| separation rate (mV/ps) | at least 2.2 at ss_cold | 6.63 to 6.93 | 5.57 to 6.59 | 8.32 to 8.94 |
| pair current (%) | at least 90 | 92.8 to 93.7 | 90.3 to 92.4 | 92.0 to 92.9 |
| common-node swing (mV) | at most 50 | 12.6 to 15.9 | 15.3 to 19.5 | 14.9 to 20.5 |
| edge skew (ps) | within 3 | 0.33 to 0.34 | 0.54 to 0.55 | 0.18 to 0.19 |
| CK to turn-on (ps) | | 252.0 to 269.4 | 315.5 to 331.6 | 213.4 to 229.7 |
| CK to turn-off (ps) | | 252.3 to 269.8 | 316.0 to 332.2 | 213.6 to 229.9 |
| GP at the current transfer (mV) | | 72.8 to 78.7 | 59.5 to 63.1 | 91.6 to 101.5 |

The driver draws 12 to 13 uA at tt against about 82 uA for the lane driver on the same lines. The least pair current is at ss_cold on the 4 fF line. The drain currents of the pair, which carry the gate charge, dip further (77 to 82 % at ff_hot), as they did before. The block deck judges a single driver with its own D timing, so the step bench of the whole core remains the judge of pair current and swing.

To check the separation rate as a skew, the ss_cold deck was run again with 5 mV in series with the IOUTP switch's gate, which stands for a threshold difference. The instant of equal channel currents moved 0.14 to 0.18 ps/mV on both edges, which matches the printed rate. The driver of commit 015759b gives 0.43 to 0.45 ps/mV in the same deck (2.20 to 2.25 mV/ps). Its 0.85 ps/mV in the notes above was the shift of the effective delay from the model bench's measure, so only the ratio carries over, and the model bench with the seeds judges the new crossing.

The sizing took three recorded attempts, all in copies of the block deck with the driver netlist replaced, under /tmp. Each gives the worst case over the loads that were run:

- The sizes of commit 015759b (10 fF lines), all three corners and loads: energy 0.139 to 0.206 pJ, separation at ss_cold 2.20 mV/ps, pair current 87.0 % at ff_hot (94.2 % at tt, 94.4 % at ss_cold), swing at most 35.0 mV. The crossing is slow because the falling gate's small output nfet lands on a long tail before the follower starts the other gate.
- Output nfet 2 um at L = 0.15, NAND stages 0.84/1.68 at L = 0.15, follower 1 um, and a pfet_01v8 detector of 1/1 um, all three corners and loads: energy 0.167 to 0.245 pJ, separation 2.66 mV/ps at ss_cold, pair current 86.2 % at ss_cold (89.4 % at tt, 91.9 % at ff_hot), swing at most 39.1 mV. A 0.42/2 um pfet detector at 12 fF lifted ss_cold to 91.3 % but dropped ff_hot to 85.8 %, and an output nfet of 1.5 or 3 um moved the failure from one corner to the other.
- The lvt detector pfet (2/0.35 um) with a 0.84 um detector nfet, ss_cold and ff_hot at 4 and 12 fF only: pair current 89.6 % at ss_cold and 90.4 % at ff_hot, separation 5.35 mV/ps at ss_cold, swing at most 22.6 mV. The final driver widens the detector nfet to 1.68 um and the follower to 1.3 um and meets every goal at every corner and load (table above).

## The switch row in the DAC

The drawn source matrix and switch row replaced the lane drawing in every bench of the DAC's configuration, with the drivers of the section above and the wire plan redrawn for the row. The failures met on the way:

- The step and noise benches refused the first extraction with "the switches of cell 0 share no common node". The pair is now drawn mirror-symmetric, and Magic named the IOUTN switch's common node its drain and IOUTN its source. caddis/probes.py now takes the terminal on IOUTP or IOUTN as the output whichever side the extraction calls the drain. BSIM4 reports the same channel current in either orientation (a two-device deck at tt gave 116.6 uA for both), so the skew transient's currents keep their sign.
- The step bench stopped on its first time point ("Timestep too small", the drivers' NAND nodes named as the trouble) at ss_cold, and after other changes at tt and ff_hot, on the schematic and the drawn array alike, with every driver node at its rail in the operating point. Which corner failed moved with the time step of the start (a tstep of 1 ps instead of 10 ps cured ss_cold and not tt), with the end time, and with `.option rshunt=1e12`, so it was the solver, not the circuit. With KLU replaced by Sparse 1.3 the same tt deck ran through. The step bench now runs on Sparse with a tstep of 1 ps, and the transient benches (step, model skew, sine) keep 1 Tohm from every node to ground, which draws about 2 pA a node. The model skew transient and the sine stay on KLU, which started them at all three corners in the sign-off run of commit 7a55eef.
- With the nodesets of the follower supplies GPE and GNE at VDDD, the step's operating points at tt fell into gmin and then source stepping (a 22-minute run), while ss_cold and ff_hot converged directly. Without them tt and ff_hot converge directly and ss_cold needs one round of true gmin stepping. The keepers hold both supplies at VDDD in DC at every corner, so the step bench now leaves them out. The ramp, tester and noise benches keep them, and converged directly at tt and ff_hot with them (op_aids 0).
- The planted fault weak_clock_branch (one inverter in a branch that has four) no longer moves the model's skew noise, because each branch now serves one unit of every subarray and a late branch delays every subarray's mean alike. That is what the row order is for. The model fault is now early_clock_leaf: one leaf takes its input from the trunk net instead of its branch, so one unit switches about 90 ps early. On the schematic array it raised skew_noise_nominal from 2.7 to 14.6 pA/rtHz at tt and 18.7 at ss_cold (`signoff sim signoff/caddis_nest.toml model --corner tt,ss_cold --samples 0` on a patched copy). On the drawn array the sign-off run's fault check (`.ci/run` of commit 7a55eef) gave 14.4, 19.5 and 12.0 pA/rtHz at tt, ss_cold and ff_hot against 1.3, 4.0 and 0.6 without the fault. A leaf taken from the group arm, one level up, inverts that unit's clock, and the model bench refuses it (the element switches the wrong way), so that version moves no figure and was not kept.
- The bus check of the first row order could only hold the subarrays' sums of signed offsets equal; the swap of neighbouring rows in the outer eighths (section "Source matrix and switch row") makes the bus lengths equal too.
- Pair current on the switch row is 89.4 % at tt, 87.8 % at ss_cold and 89.1 % at ff_hot (`signoff sim signoff/caddis_nest.toml step --corner tt,ss_cold,ff_hot`, capacitance-only extraction, Sparse), against 90.3 to 93.7 % in the driver's block deck. A transient of the whole core at ss_cold that saved unit 0's cascode and switch currents, VBC and both outputs shows why: every cell dips at the same instant, while GP falls from 1.7 to 0.47 V in about 50 ps and the turning-on switch's channel forms from the common node (14 mV down), VBC moves by 0.06 mV only, and IOUTP first dips by 5.9 mV from the 65 falling gates before it rises. The block deck's single unit sees neither the output step nor that kick. The goal stays in signoff/pending. A slower fall of GP is the lever, and the block deck should carry a stand-in of the whole array's output step before it is tuned again.
- The skew noise with mismatch is 6.5 to 9.0 pA/rtHz at tt, 11.0 to 15.9 at ss_cold and 5.4 to 6.9 at ff_hot over the nine seeded model runs on the switch row (`signoff sim signoff/caddis_nest.toml model --corner tt,ss_cold,ff_hot`), against 4.9 to 17.9 on the lane drivers. This is a fourth attempt at the goal. The gates now separate at 5.6 mV/ps at ss_cold instead of about 1.2, but the delay spread with mismatch is still 26 to 41 ps at ss_cold against 14 ps at nominal devices, so most of it now comes from the driver's own stages, which the block-deck sizing took down to 0.42 to 2 um. The driver draws 0.24 pJ a transition of the 0.55 pJ budget, so wider stages in the path from CK to the gates are the next attempt. The goal stays in signoff/pending.

## CI time on the drawn array

The clean-clone `.ci/run` of commit 7588a30 took 2528 s and about 227 CPU minutes, and that of commit 374cacc 3477 s and 226, against an aim of 30 minutes and 180. Profiles of copies of the sign-off decks at tt (`rusage all` after each analysis, scratch folders) showed where a whole-core run spends its time:

- Reading the kit and expanding its parameters takes about 12 s in every run.
- The first operating point of a static deck took 14 s of loads with KLU for 22 iterations, and the noise bench's took 28 s with Sparse for 12, while the sweep points after it cost about 10 ms an iteration. ngspice clears each nodeset's matrix row against every one of the 19067 nodes on each iteration of the nodeset phase, so 16 nodesets on each of 66 drivers cost more than the 256 codes of a ramp. The noise bench paid it three times (its op and the operating point that each of its two noise analyses solves again), and the step bench twice before its transient.
- A code step of a DC sweep that flips even one driver takes about 36 Newton iterations, and one that flips none about 2. Neither reltol (1e-3 against 1e-4), rshunt nor gmin changed that by more than 12 %, and the B-source decoder is not the cause (a plain source on one driver's input gives the same count).
- The model's skew transient had 1671 time points in 60 ns, of which about 1200 were set by the 50 ps maximum step; the sine transient 8281 points in 420 ns.

Cuts, each checked against the run before it:

- Nodesets on four nodes a driver (GP, GN and the latch's X and XB) instead of 16. They hold the driver's two regenerative loops, and every other node follows them. Operating-point-only copies of all 18 ramp decks (code 0) and all 18 noise decks (code 128) of the CI run of commit 9b24223 converged directly with them, in 28 to 33 iterations. With the latch nodes alone two ramp seeds at tt needed gmin stepping, and with no driver nodesets one ramp seed at ss_cold did (and a noise seed took 395 iterations).
- Device bypass (`.option bypass=1`) in the static decks (ramp, tester, model sweep, noise). The loads of a 32-code ramp fell from 16 to 3.6 s with the same iteration count, the currents agree to 1e-7 LSB, and the ramp and tester figures at tt were unchanged in their printed digits (DNL 0.0012218 against 0.0012217 LSB, recon error 0.00012827). In the skew transient bypass moved glitch charges by up to 60 aC and saved 10 %, so the transient decks do not use it.
- The noise bench takes its stack and element probes after the first noise analysis, whose operating point the devices keep, so it solves two operating points instead of three; margin and noise at tt are unchanged (200.39 mV, 10.232 pA/rtHz). The step bench takes code 0's DC outputs from its transient's first point instead of a separate op; every step figure at tt is unchanged.
- The model's skew transient switches at 10, 20, 30 and 40 ns instead of 20 to 50 and ends at 50 ns, with a 200 ps maximum step. Against the 60 ns, 50 ps deck at tt the delays moved by 0.23 ps on average (at most 0.35) and the glitch charges by at most 5 aC. The nominal skew noise at tt then reads 1.03 pA/rtHz against 1.30: with delays spread over 13 ps, a few tenths of a picosecond of step control move this small figure by a fifth (1.28 to 1.36 for 50, 100 and 200 ps maximum steps on the old deck), so its last digits are numerical. The early-leaf fault moves it by a factor of ten.
- The sine record is the first 16 samples of the same 15/32 fs sine after three reset cycles instead of eight, with a 500 ps maximum step. At tt the error is 0.00193 LSB against 0.00202 and the power 5.12 mW against 5.11 (`signoff sim ... sine --corner tt`); a 500 ps step alone on the old record moved neither by more than 0.02 %. The error is taken against a best-fit line over the codes, so the record need not hold whole periods of the sine, and the frequency is kept near Nyquist so that most controls toggle every clock, as the power row's full-scale sine asks.
- The tests and the array's own configuration run beside the DAC's configuration instead of before and after it.

Per run at tt after the cuts (`/usr/bin/time` on `signoff sim ... --corner tt --samples 0`, two to four runs sharing the machine): ramp 96 s (160 before), tester 110 (190), noise 80 (100), step 239 (345), model 176 (263), sine 260 (563).

Not kept: a maximum step of 500 ps in the skew transient (710 points against 830, but some elements then had too few points to take a level before their edge), and trtol 20 instead of the analog default of 7 in that transient (630 points, but the delays moved by up to 5.8 ps and the nominal skew noise from 1.01 to 0.41 pA/rtHz). The skew transient therefore keeps its time points. The model bench was over its aim of 2 CPU minutes a run in the CI run of commit 97e0ff2, 2.5 to 3.2 minutes, of which the sweep of 200 codes takes about 70 s, the transient about 80 s and Icarus with the figures about 14 s. That CI run took 1646 s and 140 CPU minutes in all. The CI run of commit 7615da5, with the glitch bench added and the machine otherwise idle, took 1281 s and 111 CPU minutes, its model runs 1.8 to 2.5 minutes each, and a model run alone at tt takes 116 s (sweep 43 s, transient 59 s, Icarus and figures 14 s), so the model meets its aim only when it does not share the machine.

## Noise bench at ff -40 C 1.9 V

The crossing at ff, -40 C, 1.9 V was first reported as a noise operating point that stalled. On the drawn array with four nodesets a driver it finishes in 14 minutes, with both operating points in dynamic gmin stepping (op_aids 2) and healthy figures (margin 191.9 mV, 9.62 pA/rtHz). The stall was the cost of gmin stepping's thousand-odd iterations with all sixteen nodesets of every driver on Sparse 1.3, about a second each. The need for gmin stepping itself was traced in operating-point-only scratch decks: the whole core needs it with four, sixteen or no driver nodesets, with the harness's bias guesses, the exact bias solution or none, and with 1 Tohm shunts; the bias generator alone converges directly; one switch driver with its leaf inverter alone needs it at ff and tt, -40 C and -20 C, from 1.8 V up, and not at ff 27 C 1.9 V, ff -40 C 1.7 V or ss -40 C 1.9 V. Which of the driver's loops keeps Newton from converging was not found, so the case stays in signoff/pending (doc/crossings.md). The sign-off corners are clear of it.

## Glitch impulse of the mid-scale carry

The datasheet's glitch impulse is the net area, into 50 ohm, of each output over the clock period after the carry from code 127 to 128 and back at frozen pointer 0, less an ideal one-LSB step. Where that step sits matters at this size: a shift of 10 ps moves the area by 7.8 uA x 10 ps x 50 ohm = 0.004 pV s. The glitch bench places it at the array's own delay, the halfway crossing of the 0 to 127 step that the same transient makes one clock earlier, and the model places it at the current-weighted mean of the switching elements' measured delays.

- The first comparison put the transistor transient's ideal step at the model's mean delay and found areas five to eight times the model's, of the same sign. With the array's own delay as the reference the two agree within a factor of two (tt, up: IOUTP -0.0060 against -0.0064 pV s; down: 0.027 against 0.014; `signoff sim signoff/caddis_nest.toml glitch --corner tt,ss_cold,ff_hot` and the model bench of the CI run of commit 97e0ff2). The model adds each element's glitch as measured on the full-scale toggle, where the output moves by 100 mV, and at the carry the output hardly moves, so the transient is the figure of record and the model's estimate is printed beside it.
- The turning-on and turning-off groups nearly cancel: at ss_cold each unit's turn-on charge is about -0.27 fC on IOUTP and its turn-off charge about +0.29 fC, so the 8 units that turn on and the 7.75 that turn off leave about 0.1 fC.
- The first post refused the ss_cold run because it asked the 0 to 127 step to be 127 nominal LSB within 1 %, while the full scale there is 2.2 % low. It now takes the step within the full scale's own 6 % and judges the carry in the run's own LSB.

## Drivers resized for their random delay

The switch row's driver was resized in xschem/switch_driver.sch for two goals on the whole DAC: skew redraw noise with mismatch of at most 10 pA/rtHz at every corner, and a pair current of at least 90 % with a common-node dip of at most 50 mV. The topology and every device and net name are unchanged. Every figure below comes from the schematic driver. DAC figures come from `signoff sim signoff/caddis_nest.toml BENCH --corner C [--samples 3] -j 1 --out build/driver_sizing/RUN` on the capacitance-only extraction of the drawn array, with the run folder named in each table.

### Block deck

tests/cases/driver_block.sp loads two drivers from one bias generator, one driving unit 0 and one the quarter cell, the step bench's worst pair. Each line is the 30 ohm pi section of 4, 8 or 12 fF. The common node and source line of each cell carry the wiring of the array's extraction (unit 0: 5.27 and 57.3 fF, quarter cell: 4.0 and 36.5 fF), including the 0.117 fF (0.035 fF) from each gate line into its common node. The whole array's output step is a copy of each cell's own drain currents into its 50 ohm and 2.27 pF outputs, scaled to the other 64 elements of a full-scale step (62.75 units, or 254 quarter cells). The copy carries the cell's gate charge, so it follows the driver's own edges as its sizes change. The deck loads the kit's mismatch sections and switches the draws off (`alterparam mc_mm_switch=0`) for the nominal figures. It then draws 12 fixed seeds (`setseed` 11 to 22, `mc_mm_switch=1`) at 8 fF and prints the spread and sigma of three delays from CK: the gate crossing (the driver's own delay), the instant of equal channel currents, and the halfway point of the unit's IOUTP current, which is the model bench's measure. Every measure is checked, and a failure is counted and printed.

The first version of the deck held the unit alone without the extracted wiring, and read 2 to 4 % high against the step bench on the driver then in the tree (90.7 % at ss_cold against 87.8 %). The common-node and source-line wiring brought the quarter cell into line (attempt C4 below: 88.9 % against 88.5 %), and the gate line's 0.117 fF into the common node brought the unit into line. That coupling alone takes 3 % off the unit's pair current while GP falls (attempt L8 at ss_cold: 92.8 to 89.8 %), and unit 0 cut from the extraction as a subcircuit gave 89.6 % in the same deck, against 89.2 % in the step bench. The gate lines' coupling into the output buses (7.65 fF on IOUTP over the row) deepened the deck's IOUTP dip from 2.5 to 6.0 mV, as in the whole core (6.4 mV), but moved the pair current by less than 0.1 %, so the deck leaves it out. With the common node's wiring and coupling, the deck gives the driver of the tree 87.9 %, 89.6 % and 89.5 % at ss_cold, tt and ff_hot (4 fF), against 87.8, 89.4 and 89.1 % from the step bench.

### Where the random delay came from

A 10 mV offset in series with one gate at a time, in the first deck at ss_cold, gave each device's sensitivity, and a seeded run of 80 devices of each size gave its threshold sigma at ss_cold. Narrow nfets at L = 0.15 have far more than their area predicts: 57.7 mV at 0.42 um, 26.4 mV at 0.84 um, 12.5 mV at 1.68 um and 6.2 mV at 4 um, against 21.9, 17.4, 11.9 and 7.9 mV for the pfets. The largest terms of the driver of the tree (ps of delay sigma on the edge that each device sets):

| device | W/L (um) | sigma of threshold (mV) | sensitivity (ps/mV) | delay sigma (ps) |
|---|---|---|---|---|
| MIBP, MIXP | 0.84/0.15 | 17.4 | 0.114 | 1.98 |
| MIXN, MIBN | 0.42/0.15 | 57.7 | 0.030 | 1.73 |
| MBBN, MBXN | 0.84/0.15 | 26.4 | 0.063 | 1.66 |
| MKXP, MKBP | 0.42/0.15 | 21.9 | 0.074 | 1.62 |
| MAPP1, MANP1 | 1.68/0.15 | 11.9 | 0.094 | 1.12 |
| MCK | 1/0.15 | 19.5 | 0.057 | 1.11 |
| MOPN, MONN | 2/0.15 | 11.4 | 0.072 | 0.82 |

In RSS they give 4.1 ps on each edge. The latch, its keeper pfets, the two buffer inverters and the NAND pull-up set it, and the output stages, followers and detectors add little. The same estimate on attempt B's sizes, whose latch, buffers and NAND pull-ups the final driver keeps, gives 1.9 ps.

### Sizes

Every device is at L = 0.15 um (lvt at 0.35 um), and the GN side mirrors the GP side.

| devices | role | before | after |
|---|---|---|---|
| MCK | latch clock foot | 1 | 2.5 |
| MWD, MWB | latch writes | 1 | 2.5 |
| MKXP, MKBP | latch keeper pfets | 0.42 | 1.05 |
| MIXN, MIBN | latch buffer, first inverter nfet | 0.42 | 1.05 |
| MIXP, MIBP | latch buffer, first inverter pfet | 0.84 | 2.1 |
| MBXN, MBBN | latch buffer, second inverter nfet | 0.84 | 2.1 |
| MBXP, MBBP | latch buffer, second inverter pfet | 1.68 | 4 |
| MAPP1, MANP1 | NAND pull-up | 1.68 | 4 |
| MSPN, MSNN | detector nfet | 1.68 | 3 |
| MSPP, MSNP | detector pfet (lvt) | 2/0.35 | 2.5/0.35 |

The keeper nfets, MAPP2, the NAND stacks, the output stages, the follower and its supply are unchanged. The writes grow with the keeper pfets, so the write still overrides the keeper at ss. The wider detector keeps the crossing where it was after the faster NAND pull-up moved GP's fall earlier.

### Attempts

Each attempt was a copy of the driver's netlist with its sizes changed, run in a copy of the block deck under /tmp at the corners named. Pair current is the lower of the two edges and, in the final deck, of the two cells. The first three groups of the table were run in the earlier versions of the deck, so their pair currents read higher than the final deck's.

| attempt | change from the driver of the tree | deck | pair current (%) | separation at ss_cold (mV/ps) | kept |
|---|---|---|---|---|---|
| A | latch, buffers and NAND stages 2.5 times wider, NAND nfets included, MOPN 3.3/0.25 | first, ss_cold | 86.7 to 87.8 | 2.55 to 2.69 | no: the wider NAND nfets load GPLOW and GNLOW, the rising gate starts late and the crossing falls to 20 mV |
| B | as A without the NAND nfets and MOPN | first | ss_cold 90.7, ff_hot 92.2 (driver of the tree 90.7 and 93.0) | 5.0 to 6.6 | its latch and buffers are kept |
| C1 | B, output pfets 1/0.3 | first, ss_cold | 90.8 | | no change |
| C2 | B, MOPN 1.5 | first | ss_cold 93.9, tt 92.7, ff_hot 86.1 | | no: crosses high at ff_hot |
| C3 | C2, MSPN 3 | first | ss_cold 92.5, ff_hot 90.0 | | |
| C4 | B, MOPN 1.75, MSPN 2.5 | first | ss_cold 92.0, tt 93.7, ff_hot 92.5 | 5.0 to 5.6 | judged on the DAC |
| C4 | | wiring, ss_cold | unit 90.2, quarter 88.9 | | |
| V1, V2 | C4, output pfets 0.42/0.3 or 0.6/0.2 | wiring, quarter, ss_cold | 89.0 | | no change |
| L1 | C4, follower 0.84 | wiring, quarter, ss_cold | 87.7 | | no |
| L2 | C4, detector pfet 1.2 | wiring, quarter, ss_cold | 82.6 | 2.65 | no |
| L5 | C4, follower 2 | wiring, quarter, ss_cold | 89.4 | 7.04 | |
| L6 | C4, detector pfet 3 | wiring | ss_cold 93.0, ff_hot 81.8 | 7.44 | no: crosses at 140 mV at ff_hot |
| L7 | C4, detector pfet 3, MSPN 4 | wiring | ss_cold 91.7, ff_hot 89.4 | | |
| L8 | C4, detector pfet 2.5, MSPN 3 | wiring | ss_cold 90.7, tt 92.6, ff_hot 92.3 | 5.7 to 6.7 | judged on the DAC |
| driver of the tree | | final, 4 fF | ss_cold 87.9, tt 89.6, ff_hot 89.5 | 6.8 | |
| B | | final, 4 fF | ss_cold 87.4, ff_hot 88.6 | 6.6 | |
| L8 | | final, 4 fF | ss_cold 89.5, ff_hot 87.0 | 5.6 | no: ff_hot |
| M1 | L8, MOPN 1.5, MSPN 3.5 | final, 4 fF | ss_cold 89.7, ff_hot 82.9 | 5.7 | no |
| M2 | L8, MOPN 1.5, MSPN 4, detector pfet 3 | final, 4 fF | ss_cold 89.7, ff_hot 78.3 | 5.9 | no |
| N1 | B, detector pfet 2.5, MSPN 3 | final, 4 fF | ss_cold 88.3, ff_hot 88.8 | 6.0 | kept |
| N2 | B, MSPN 2.5 | final, 4 fF | ss_cold 86.8, ff_hot 89.1 | 5.6 | no |

The output nfet and the detector trade ss_cold against ff_hot: a slower GP fall draws less charge from the common node at ss_cold but lifts the crossing at ff_hot, where the common node sits lowest, and a wider detector pfet does the same through an earlier rise of the other gate. No size of either lifts both corners together, and the follower and the output pfets move neither. N1 has the best worst corner of the final deck's attempts.

### Final driver in the block deck

`ngspice -b driver_block.sp` in tests/cases at tt, and the same deck with its three corner lines changed by sed at ss_cold and ff_hot, with the tree's `make netlists`. Each cell gives the range over 4, 8 and 12 fF, the unit's figure first where the two cells differ. The tt and ff_hot runs kept two seeds.

| figure | goal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| driver energy per transition (pJ) | | 0.320 to 0.345 | 0.270 to 0.289 | 0.403 to 0.434 |
| driver and leaf (pJ) | at most 0.55 at tt | 0.346 to 0.370 | 0.293 to 0.311 | 0.434 to 0.465 |
| driver supply current (uA) | | 17.8 to 19.2 | 15.9 to 17.0 | 21.2 to 22.8 |
| separation rate, unit (mV/ps) | about 4 at ss_cold | 6.47 to 6.90 | 4.86 to 5.97 | 8.06 to 8.80 |
| pair current, unit (%) | at least 90 | 89.5 to 89.9 | 89.6 to 90.0 | 88.8 to 89.2 |
| pair current, quarter cell (%) | at least 90 | 90.7 to 92.1 | 88.3 to 90.2 | 91.5 to 92.1 |
| drain current, unit (%) | | 82.1 to 82.8 | 86.5 to 86.9 | 76.6 to 78.9 |
| common-node swing (mV) | at most 50 | 14.7 to 18.2 | 16.6 to 20.6 | 13.9 to 20.5 |
| edge skew (ps) | within 3 | -0.52 to -0.50 | -0.26 to -0.25 | -0.53 to -0.51 |
| CK to gate crossing (ps) | | 219 to 236 | 264 to 283 | 189 to 205 |
| CK to IOUTP current halfway, turn-on (ps) | | 230 to 248 | 269 to 287 | 205 to 221 |
| GP at the current transfer (mV) | | 81 to 87 | 56 to 58 | 106 to 112 |

The driver of the tree gives 0.233 to 0.257 pJ with its leaf at tt in the same deck. Its energy grew by about 0.11 pJ, within the 0.55 pJ budget.

The seeded spread at ss_cold, 12 seeds at 8 fF, in the final deck (`block_*_ss_cold` runs of the deck, the driver of the tree against the final one):

| delay from CK | driver of the tree, spread (sigma) | final, spread (sigma) |
|---|---|---|
| gate crossing, turn-on | 20.5 ps (5.5) | 7.5 ps (2.2) |
| gate crossing, turn-off | 12.2 ps (4.1) | 5.2 ps (1.6) |
| equal channel currents, turn-on | 20.7 ps (5.4) | 8.7 ps (2.7) |
| equal channel currents, turn-off | 13.1 ps (3.9) | 4.8 ps (1.4) |
| IOUTP current halfway, turn-on | 26.1 ps (6.5) | 9.9 ps (3.0) |
| IOUTP current halfway, turn-off | 9.3 ps (3.5) | 4.5 ps (1.5) |

The driver's own random delay fell by about 2.5 times in sigma with about 2.5 times the width in the stages that set it, because the narrow nfets' spread falls faster than their area grows. Over 66 elements a sigma of 2.2 ps spans about 11 ps, inside the 18 ps that the budget asks.

### On the DAC

| run (build/driver_sizing/) | driver | corner | skew_noise_pa, seeds 1 to 3 | nominal | delay_spread_ps, seeds | pair_current_pct | node_swing_mv |
|---|---|---|---|---|---|---|---|
| step_base | tree | ss_cold | | | | 87.80 (quarter cell; unit 89.3) | 22.4 |
| model_ss_c4, step_ss_c4 | C4 | ss_cold | 13.72, 9.91, 12.94 | 4.57 | 26.5 to 33.2 | 88.52 (quarter; unit 89.6) | 18.6 |
| model_ss_l8, step_ss_l8 | L8 | ss_cold | 14.34, 10.30, 13.01 | 4.69 | 24.3 to 30.7 | 89.17 (unit; quarter 90.3) | 15.2 |
| model_tt_l8, step_tt_l8 | L8 | tt | 10.22, 7.24, 8.30 | 3.29 | 20.3 to 23.6 | 88.98 (unit) | 16.1 |
| step_ff_l8 | L8 | ff_hot | | | | 86.15 (unit) | 17.8 |
| model_ss_n1, step_ss_n1 | final | ss_cold | 14.79, 10.06, 13.02 | 4.73 | 25.1 to 30.5 | 88.75 (quarter; unit 89.6) | 20.6 |
| model_tt_n1, step_tt_n1 | final | tt | 11.21, 7.56, 8.89 | 3.19 | 18.4 to 22.7 | 89.41 (unit) | 19.4 |
| model_ff_n1, step_ff_n1 | final | ff_hot | 7.91, 5.39, 7.38 | 2.11 | 18.3 to 19.0 | 88.43 (unit) | 21.8 |

The driver of the tree gave 6.5 to 9.0 pA/rtHz at tt, 11.0 to 15.9 at ss_cold and 5.4 to 6.9 at ff_hot, and 89.4, 87.8 and 89.1 % of pair current (section "The switch row in the DAC"). The sine bench at tt (`sine --corner tt`, run sine_tt_n1) gives 5.69 mW with the final driver, against 5.12 mW in the section "CI time on the drawn array".

Neither goal is met, and sizing alone will not meet them:

- The skew noise did not follow the driver's random delay. With the driver's own spread at a third, the worst seed at ss_cold moved from 15.9 to 14.8 pA/rtHz, and at tt it rose from 9.0 to 11.2. In the block deck a 10 mV offset on one switch's gate moves the IOUTP current's halfway point on turn-on by 0.30 to 0.34 ps/mV (L8, ss_cold, 8 fF), against 0.17 to 0.19 ps/mV for the instant of equal channel currents, because the current reaches half a few picoseconds after the transfer, while the rising gate sits on the follower's plateau near 0.1 to 0.15 V and the gates separate slowly. With about 12 mV of threshold difference between the two lvt switches of a pair, that is near 4 ps of sigma on turn-on, now larger than the driver's own 2.2 ps. The remaining term belongs to the switches and to the shape of the rising gate after the transfer, not to the area of the driver's stages.
- The pair current is set by two dips, the unit's while GP falls and the quarter cell's while the other gate leaves the plateau and the common node recovers. The first comes mostly from the 0.117 fF between each gate line and its common node in the drawn switch cell. A slower GP fall or a later rise of the other gate helps ss_cold and costs ff_hot, and the reverse, so the best sizing found (the final driver) gains 1 % at ss_cold, loses 0.7 % at ff_hot and leaves the worst corner at 88.4 % against 87.8 %. Taking the gate line's coupling off the common node in the switch row's drawing would give back about 3 % on the unit at every corner.

The goals stay in signoff/pending.

## Driver row drawn

The 66 switch drivers and their clock tree are drawn by layout/driver_row.tcl as one block under the switch row, at the switch row's x coordinates, so that the two GDS abut with no offset (a merged GDS of both passed signoff's DRC). spice/driver_row.spice is its SPICE level, with no wire models, and signoff/driver_row.toml its own configuration (DRC, LVS, extraction with resistance, one bench). The row order of the switch row moved into layout/row_order.tcl, which both scripts source; the unit array's extracted netlist is the same before and after, apart from comments.

- The driver cell is 10 by 42.26 um, drawn from the device sizes of build/netlist/switch_driver.spice at run time in four rows of an NMOS and a PMOS band each, with fingers where a device is wider than its band allows (2.0 to 4.0 um). The GN half is the GP half drawn again mirrored about the cell's centre line. Four pairs of nets must cross that line (GPLOW and GNLOW, XBUF and XBBUF, X and XB at the keepers), each on its own metal1 track of equal length. The D inverter is the one asymmetric part, so X carries 8.14 fF of wiring against 7.41 fF on XB. GP and GN carry 4.70 and 4.68 fF of the cell's own wiring.
- The script stops when a device does not fit its slot. It was run on the tree's sizes at 1.5 to 5 times in the latch, buffer and NAND stages at L = 0.15, and at longer L up to 0.35, all clean in DRC and LVS alone and as three abutted cells.
- The tree has four stages, so CLK reaches every CK through four inversions: root A (4 inverters) takes CLK at the row's centre, root B (16) drives the H-tree on metal3, a branch of 4 under the middle of every eighth drives a 70 um spine, and one leaf under every driver drives its CK. The H-tree runs 170, 80 and 40 um to the eight branch drivers, and every path from the root is 299.09 um, which the script computes and checks. The LSB branch, which serves the half and quarter cells, the two LEAF inverters and four dummy leaves, is fed through a meander of the same length. The tree has 128 inverters against 130 in the schematic tree.
- VDDD and VSS are a metal5 band each over the row (VDDD over the drivers' upper half, VSS over the lower), a 1.6 um metal4 stripe of each net in every cell, and a metal3 rail over every metal1 rail of the cells, joined by via stacks in every cell.

The row is 662 by 75.5 um. Its checks (`signoff run signoff/driver_row.toml`): DRC 29 s, LVS 58 s, extraction with resistance 173 s, which writes 114 617 resistors, 35 899 capacitors and 3358 devices. About 90 % of the resistors are on VDDD and VSS, about half of them above 100 kohm, in the wells and the substrate under the drivers. A stand-in driver cell gave about 21 thousand.

The failures met on the way:

- The bench first took the CK edge and the gates' crossings from the solver's own time points, which crossed a 60 ps edge in two or three points 50 to 75 ps apart. The quarter pattern's units then read 38 ps later than in the full pattern, and the CK edge 80 ps at tt, from interpolation alone (CK itself arrived 3.5 ps later at tt and 17 ps at ss_cold on the same coarse points). The bench now forces a time point every 25 ps through every edge that it measures, which costs about three times the points.
- The first droop was the worst over an even sample of every piece of VDDD and VSS, 57 to 97 mV. The extraction's pieces include the wells and the substrate under the devices' bulk terminals, which bounce more than the metal that feeds the devices, so the droop is now taken over the pieces on a device's drain or source (about 1700 of VDDD and 1250 of VSS), of which every second or third is saved.
- ngspice refused one `save` line of 4000 vectors ("too many args"), so saves and wrdata go in groups of 100. VDDD and VSS are the row's ports, so their own nodes belong to the level above and only their pieces are probed.
- On Sparse 1.3 the row's bench spent over four minutes without finishing its operating point, so it runs on KLU, which finished it in under a minute.

The row is not yet in the DAC's configuration. On its capacitance-only extraction (`signoff sim signoff/caddis_nest.toml step --corner tt` and `tester --corner tt --samples 0`, with the row listed in place of switch_driver and clock_inverter), a whole-core run held 3.08 GB (step) and 3.19 GB (tester) against 2.94 GB before, the step run took 8.4 minutes against 2.7 to 3.0, and the tester's first operating points fell into true gmin stepping (five times in its three sweeps) and the run was stopped after more than 10 minutes, against 1.4 to 1.8. The same four nodesets a driver were in place under the extraction's names (xdrv<k>_x), and a single driver with its leaf needs gmin stepping from a cold start with the old sizes and the new alike. The step figures at tt were settling 1.49 ns, pair current 89.85 %, subarray skew 0.58 ps and edge skew 1.17 ps. At that cost every DAC run would take two to five times longer and CI would run far past its aims, so the DAC keeps the schematic drivers and the schematic tree with their wire plan until the run cost and the operating points are mended. It is listed in signoff/pending.

The row's bench in the CI run of commit f7317c2 (`signoff run signoff/driver_row.toml`, three corners at once) gives a spread of the subarray means of 0.44 to 0.90 ps (row at most 2 ps), CK edges of 54 to 66 ps (goal 80 ps), a droop change of 0.04 to 0.75 mV between the two patterns (goal 3 mV) and 0.6 to 1.2 ps of delay shift. The droop itself is 57 to 96 mV on VDDD and 56 to 79 mV on VSS at the devices' drains and sources with either pattern, because the clock tree draws most of the current and toggles in both, and the row is fed only at its centre pins, where the core will later feed it from its edge. Each corner of the bench takes 18 to 20 minutes and 3.15 GB, so the row's lane runs its three corners at once, which leaves the DAC's configuration three runs at once. That CI run took 2758 s and 198 CPU minutes, over the aims of 30 minutes and 180 CPU minutes. The row's resistor count, mostly the wells and substrate under the drivers, is the first cut to make.

## Driver row bench past its time-out

On a host about 1.65 times slower than the one of the CI run of commit f7317c2, the row's bench ran past signoff's default 30 minutes at every corner, in CI and alone on an idle machine, so driver_row failed. What was measured (`signoff sim signoff/driver_row.toml row --corner tt`, and ngspice runs of its deck with `rusage all`):

- The tap contacts ran along every driver rail, and each contact cut is a node of the resistance extraction, about 130 a rail and cell. They are now two groups of three cuts a rail and cell, mirrored about the cell's centre line, no point of a band more than about 2.1 um along the rail from a tap. The extraction fell from 114 617 to 64 982 resistors and from about 3.5 to 2.3 minutes, and DRC and LVS pass (`signoff run signoff/driver_row.toml --only drc,lvs`). The bench still ran past 30 minutes at tt.
- A first profile showed about 6 minutes of subcircuit and parameter expansion, but that deck was run by hand without signoff's .spiceinit. With its `ngbehavior=hsa` ngspice drops the kit's unused binned models, and the expansion takes seconds (1200 nfet_01v8 instances: 2.0 s against 89 s without it); the bench's own run had its operating point about two minutes after it started.
- The transient is all matrix factoring: 38 323 equations, 1.46 million fill-ins, about 0.43 s a factoring with KLU on an idle machine and about 2.9 factorings a point. The bench's deck at tt, run by hand with signoff's .spiceinit, took 1514 time points and 40 minutes beside three other runs of the row. Every forced corner is a breakpoint, after which ngspice restarts at a tenth of the interval, so each 25 ps interval costs four points.
- A fill count of the row's graph (minimum degree on A + A^T) gives 1.63 million, 0.42 million with each supply net's pieces merged into one node, 0.63 million with only the pieces in the drivers' part merged, and 0.87 million without the coupling capacitors, so the supply pieces inside the driver cells set most of the cost. signoff hands the bench a netlist with 18 926 wire nodes where Magic's own network has 49 666, and it counts 1.67 million fill-ins against 1.21 million for Magic's network, so the reduction adds about 40 % but does not set the cost.
- A forced grid of 60 ps (sub-steps up to 24 ps) cut the run to 823 points and about 26 minutes, but at tt it read the subarray skew as 0.72 ps against 0.53 and 0.56 ps in two runs with 25 ps, and the CK edge as 59.3 ps against 57.2 ps in both (the bench with its grid step changed in a scratch copy; each run extracted the layout afresh, and the figures were read by the bench's own code). The crossings are not resolved at 60 ps, so the grid stays at 25 ps. Its droop change, 0.09 mV against 1.47 and 0.69 mV, says nothing of the grid, because each extraction numbered the rail pieces differently and so saved a different sample of them (below).

Fix: the bench's time-out is 90 minutes (`minutes` of the row bench in signoff/driver_row.toml), because CI runs the three corners at once beside the DAC's runs; in the CI run of commit cbdfdaa they took 39.5 to 47.8 minutes, and driver_row passed. The droop change is the difference of two peaks of about 70 mV, and it is a stretch row with a goal of 3 mV. It moves with the sample of rail pieces that the bench saves (600 a rail, 1200 of the 2962 that feed a device, evenly over their sorted names): two extractions of the same layout, with the same resistor and capacitor totals but numbered differently, gave 1.47 mV (the hand run above) and 0.69 mV (the CI run of commit cbdfdaa) at tt. Saving every piece, or a sample chosen by place, would make it repeatable; that is not done yet.

## Python on a system interpreter

On a machine whose only python3 is Debian's own (3.13), `.ci/run` stopped at its first step, because pip refuses to install into an externally managed interpreter. The Makefile now makes a virtual environment in build/venv from the first python3 on the PATH and installs requirements.txt into it, and puts it first on the PATH of every recipe, so signoff's benches run their python3 from it too. `make deps` and `make sim BENCH=logic` passed in a fresh clone from a shell with only /usr/bin on the PATH and an empty HOME. The environment is remade after `make clean` in about 15 s.
