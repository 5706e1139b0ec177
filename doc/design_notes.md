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

The estimated wire loads outside the drawn array come from a floorplan with their resistance, in one `WIRE PLAN` block of `.param` lines at the top of spice/clock_tree.spice. The drawn array is 838 um wide, ten columns of 82 um with an 8 um output spine at the centre, and every GP and GN pin sits at the bottom of its own lane in its unit's column. The eight drivers of a column's units sit in a row under that column at a 10 um pitch, and the drivers of the half and quarter cells under the spine. The clock tree is two rows below the drivers: each leaf under its driver, each branch driver under the middle of its column, the LSB branch under the spine, the group drivers under columns 2, 4/5 and 7, the root under the spine, and the encoder below the tree.

| run | length | R at tt | C |
|---|---|---|---|
| CLK pin to root | 200 um of met3 | 31 ohm | 26 fF |
| trunk, root to groups 0 and 2 | 210 um each | 33 ohm | 27 fF |
| group arms | 10 um riser and two 82 um arms | 12.8 ohm an arm | 10.7 fF an arm |
| branch spine | 15 um riser and two 35 um halves | | 11 fF a branch |
| CK leaf | 15 um of met2 | 13 ohm | 2.0 fF |
| LEAF to the encoder, D runs | 100 um of met2 | 89 ohm | 13 fF |
| GP and GN, driver to its lane's pin | 60 um of met2 | 54 ohm | 7.8 fF |

Resistance uses the kit's own sheet resistance parameters, so it follows the res corner. Capacitance is taken as 0.13 fF/um and is not scaled with the cap corner. Group 1 carries the two columns beside the spine and the LSB branch, and its arms, 45 um direct, are detoured to 82 um like the others (see the next section for why). The plan was first written for a 500 um array with one branch a subarray, stretched to the first drawing of 724 um, and redrawn for the column branches when the gate lanes were drawn (see "Gate lanes of one length").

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
