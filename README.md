# caddis-nest

caddis-nest is an 8-bit, 100 MS/s current-steering transmit DAC hard macro in SKY130 (sky130A) for the baseband of a low-IF transceiver. It sources up to 2 mA full scale from VDDA into 50 ohm per side with 2 pF of pad load, and its first figure of merit is the output noise density. The code is split into 3 MSB, 3 ULSB and 2 binary LSB bits, and nested-segment dynamic element matching (DEM) picks, every clock, one of eight subarrays of eight 31.25 uA units at random to serve as the ULSB segment while the MSB thermometer bits rotate over the other seven. Test pins freeze the rotation and set the pointer, so that a production tester can measure every unit.

```
 CODE[7:0] FREEZE PTR[2:0] RST_N
      |
 +----v-----------+ unit_on[63:0]  +----------------+ GP/GN x66 +---------------------+
 | dem_encoder    | lsb_on[1:0]    | switch_driver  |---------->| unit_array          |--> IOUTP
 | LFSR, rotator, |--------------->| x66, retiming  |           | 64 unit cells,      |--> IOUTN
 | subarray select|                | latches        |           | half + quarter cell |
 +----^-----------+                +-------^--------+           +------^--------------+
      | LEAF falling                       | CK[65:0]                  | VBP VBC
 CLK -+---------------------------> clock_tree          IREF --> bias_gen (MIM decoupled)
```

## Results

Every figure below comes from the `.ci/run` of commit f7317c2 in a fresh clone (its `signoff run` of signoff/caddis_nest.toml, signoff/unit_array.toml and signoff/driver_row.toml), except the driver row's own figures, which come from the `.ci/run` of commit cbdfdaa after its rail tap contacts were redrawn, and each is the worst over the corners and seeds that its row names. The DAC's rows are judged with the drawn unit array, source matrix and switch row, extracted with capacitance only, and the drivers (resized for their random delay), the clock tree and the bias generator as schematic netlists with the wire plan of the floorplan. signoff therefore labels every DAC figure "met on the schematic", because it labels a figure "met on the layout" only when every cell that the configuration lists is drawn; the status column gives that label. The driver row is drawn and signed off alone (below), and the bias generator is not drawn yet (signoff/pending). The model's rows take the model's parameters from the same runs. The datasheet (doc/datasheet.md) gives every figure with its least, typical and greatest value.

| row | limit | worst | where | status |
|---|---|---|---|---|
| DNL, pointer frozen, 5 seeds a corner | at most 0.5 LSB | 0.054 LSB | ss_cold seed 1 | met on the schematic |
| INL, endpoint line, 5 seeds a corner | at most 0.8 LSB | 0.052 LSB | ss_cold seed 1 | met on the schematic |
| output noise at 10 MHz, code 128, 5 seeds a corner (.noise estimate in RSS with the DEM redraw noise) | at most 50 pA/rtHz | 28.3 pA/rtHz | ss_cold seed 3 | met on the schematic |
| full-scale step settling to 0.5 LSB | at most 4.0 ns | 1.41 ns | ss_cold | met on the schematic |
| tester reconstruction, 5 seeds | at most 0.05 LSB | 0.00013 LSB | tt seed 2 | met on the schematic |
| SFDR, DEM on, 3 seeds a corner | at least 56 dBc | 67.0 dBc | ss_cold seed 3 | met by the model |
| SFDR stretch | at least 62 dBc | 67.0 dBc | ss_cold seed 3 | met by the model |
| DEM gain (stretch) | at least 6 dB | -0.04 dB | ss_cold seed 3 | missed by the model, out of reach (signoff/pending) |
| power, DEM on, full-scale sine | at most 10 mW | 5.69 mW | tt | met on the schematic |
| model against the transistors, every tested code | at most 0.15 LSB | 0.0016 LSB | ss_cold seed 1 | met |
| sine error against the best-fit line, whole circuit with the encoder | at most 1 LSB | 0.0026 LSB | ss_cold | met on the schematic |
| encoder's self-checking bench and reset test | 0 failures, 0 unknowns | 0 of 78 868 checks, 0 | | met |
| encoder flow: routing violations, slack slow and fast | 0, at least 0 ns | 0, 0.365 ns, 0.217 ns | | met |
| systematic INL of the drawn array alone, nominal devices | at most 0.8 LSB | 0.0030 LSB | ss_cold | met on the layout, array alone (resistance included) |
| spread of the eight subarrays' mean switching times, drawn driver row alone, nominal devices | at most 2 ps | 0.93 ps | ss_cold | met on the layout, row alone (resistance included) |

Power at the three corners, sine bench with DEM on (same run, extracted array, schematic drivers):

| corner | VDDA | VDDD | total |
|---|---|---|---|
| tt, 1.8 V, 27 C | 3.68 mW | 2.01 mW | 5.69 mW |
| ss_cold, 1.7 V, -40 C | 3.43 mW | 1.71 mW | 5.14 mW |
| ff_hot, 1.9 V, 85 C | 3.91 mW | 2.54 mW | 6.46 mW |

The power at tt is inside the plan's budget of 7 mW (a goal). The drivers' resize for their random delay raised it from 5.12 mW (CI run of commit 7615da5), against 12.2 mW on the first drawing (signoff run of commit afeba1b), whose gate lines ran the whole height of the array.

The noise splits into a thermal part of 9.4 to 10.8 pA/rtHz (the worse output, every corner) and a redraw part of up to 26.6 pA/rtHz over the 15 seeds, from each seed's own subarray currents. With the unit sigma measured in each run (up to 0.138 %), the part that 99 % of parts stay under gives at most 43.7 pA/rtHz in RSS with the thermal part (goal at most 47.9 pA/rtHz). The redraw noise of the drawn array's IR drop is 0.48 to 0.59 pA/rtHz (extracted array alone, with resistance). The redraw noise of the switching times, from the model with measured delays and equal currents, is 2.1 to 4.7 pA/rtHz at nominal devices and 5.4 to 14.8 pA/rtHz over the nine seeded runs (goal at most 10, unmet at tt and ss_cold and listed in signoff/pending). With every term at its worst, from different runs (10.8 thermal, 26.6 mismatch redraw, 0.59 IR, 14.8 skew), the RSS is 32.3 pA/rtHz, under the limit of 50.

The project's own figures, with goals, worst over the three corners: full scale 1.946 to 1.992 mA (goal 1.892 to 2.092 mA), least Vds - Vdsat 200.4 mV at nominal tt and 141.0 mV over the seeds (goal at least 100 mV), VBP kick 0.0033 mV (goal at most 0.05 mV), common-node swing 21.9 mV (goal at most 50 mV), pair current 88.4 % (goal at least 90 %, unmet and listed in signoff/pending), skew between the subarrays' mean switching times 0.036 ps (goal at most 6 ps) and between a pair's turn-on and turn-off 0.95 ps (goal at most 3 ps). Every ramp, tester and noise run converged without gmin or source stepping (op_aids 0 in all 41 runs). The net glitch impulse of the mid-scale carry (code 127 to 128 and back, pointer frozen, whole core) is at most 0.073 pV s into 50 ohm on either output or their difference (ss_cold; goal at most 0.5 pV s). The drawn array alone gives a source supply spread of 0.021 mV (goal at most 0.3 mV) and a spread of the subarray means of 0.0021 mV (goal at most 0.025 mV).

The sine error at nominal devices does not include mismatch, because the sine bench runs without seeds; DEM then has nothing to average.

The drivers were resized for their own random delay (tests/cases/driver_block.sp, with the switch pair, the cascode, the extracted common-node wiring and a stand-in of the array's output step): the latch, its buffers and the NAND pull-ups are 2.5 times wider, which cut the driver's CK-to-crossing spread at ss_cold from 20.5 to 7.5 ps over 12 seeds, at 0.35 to 0.37 pJ a transition at tt with the leaf (plan 0.55 pJ). doc/design_notes.md records the attempts. The crossings of the specification's ranges, run on the drawn array with the drivers before the resize, are in doc/crossings.md: every noise and step figure meets its limit or goal there except the pair current, and at ff -40 C 1.9 V the noise bench's operating points need gmin stepping (listed in signoff/pending).

## Layout

![unit array](doc/unit_array.png)

The unit array is drawn by layout/unit_array.tcl (`make layout`) as one cell in two parts, a source matrix and a switch row below it, and nothing that switches enters the matrix.

- The source matrix (700 by 444 um) holds every source segment in one n-well with a ring of dummy segments. Each unit is four segments side by side in one tile row, and every unit column holds one unit of every subarray, with two units of every subarray in each quadrant, placed point-symmetric about the centre. The quarter cell is one segment at the matrix's centre and the half cell two segments beside it, and the script stops unless every subarray, every ULSB pair and both LSB cells have their centroid on the centre. VDDA is a metal4 and metal5 mesh fed at the centre, and VBP runs under every tile row.
- Each element's drains leave the matrix on one metal2 line of its own, straight down to its cascode.
- The switch row (660 by 30 um) holds the 66 cascodes and switch pairs at a 10 um pitch, each directly above its own driver. Each eighth of the row holds one unit of every subarray, the sequence is mirrored about the centre with the half and quarter cells in the middle, and every subarray has the same bus length to the centre tap of IOUTP and IOUTN. Each pair is drawn mirror-symmetric about its common node.

Extracted loads of the drawing, capacitance only (`signoff extract signoff/caddis_nest.toml unit_array` of commit f789efa's drawing, every capacitor on the net summed):

| line | least | largest | budget |
|---|---|---|---|
| source line, wiring | 36.5 fF (quarter cell) | 87.0 fF (a unit of the top row) | 100 fF |
| GP or GN, drawn part without the switch gate | 0.74 fF | 0.91 fF | 15 fF with the gate and the 10 um route below |
| IOUTP | 270 fF | | 500 fF |
| IOUTN | 245 fF | | 500 fF |

IOUTP carries 25 fF more than IOUTN, because its bus runs beside the cascodes. The picture is made by layout/render_png.py.

### Driver row

![driver row](doc/driver_row.png)

The 66 switch drivers and their clock tree are drawn by layout/driver_row.tcl as one block of 662 by 75.5 um directly below the switch row, at its x coordinates, so the two abut with no route between them. Each driver cell (10 by 42.26 um) sits under its own switch cell, with its GP and GN halves mirror-symmetric about the cell's centre line, and its GP and GN pins meet the switch cell's gate pins at the top edge. Below the drivers are a leaf inverter under each driver, a branch of four inverters under the middle of each eighth of the row, and the root at the centre, where CLK enters. The root drives the eight branches through an H-tree on metal3 whose paths are all 299.09 um long, and the LSB branch in the middle serves the half and quarter cells and LEAF. VDDD and VSS are metal5 bands over the row, fed through a metal4 stripe of each net in every cell. The D pins leave the bottom edge at the driver pitch in the switch row's order, and CLK and LEAF leave it at the centre.

Extracted loads of the row (`signoff run signoff/driver_row.toml` on the layout of commit f7317c2, extraction with resistance, every capacitor on the net and its pieces summed; the switch gate from the operating point of the array's schematic in the row's bench):

| line | least | largest |
|---|---|---|
| GP, wiring of the row | 5.21 fF | 5.22 fF |
| GN, wiring of the row | 5.18 fF | 5.20 fF |
| GP or GN with the switch gate | 6.48 fF (quarter cell) | 10.21 fF |
| GP against GN of one pair | 0 fF | 0.025 fF (0.25 %) |
| CK at a driver, wiring | 2.95 fF | 3.06 fF |
| D, wiring from the bottom edge to the driver | 9.3 fF | 10.1 fF |

The row's own bench (`.ci/run` of commit cbdfdaa, nominal devices, every corner) gives a spread of the eight subarrays' mean switching times from CLK of 0.47 to 0.93 ps (row at most 2 ps) and of all 66 of 5.2 to 6.6 ps, CK edges at the drivers of 54 to 66 ps from 20 to 80 % (goal at most 80 ps at ss_cold), and 0.02 to 0.69 mV of change in the rail droop between every driver toggling and a quarter of them (goal at most 3 mV), with 0.6 to 1.2 ps of delay shift. The droop at the devices' drains and sources is 57 to 96 mV on VDDD and 56 to 79 mV on VSS in both patterns alike, because the clock tree, which toggles in both, draws most of the current, and the row is fed at its centre pins only. The drawn row is signed off alone (its own configuration). The DAC's configuration still simulates the schematic drivers and the schematic clock tree with their wire plan (signoff/pending, driver_row_in_dac), so signoff labels every DAC figure "met on the schematic".

## Set-up

Install the Python packages, build the netlists, the encoder library and the layout, then run the sine bench at the typical corner:

    make sim BENCH=sine CORNER=tt

Run the tests, which are the measurement unit tests followed by the whole sign-off run of every configuration in signoff/:

    make test

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VDDA | supply | 1.7 to 1.9 V | array and bias supply |
| VDDD | supply | 1.7 to 1.9 V | clock tree, switch drivers and encoder |
| VSS | ground | 0 V | common ground |
| CLK | input | CMOS, 100 MHz | sample clock; the output updates on its rising edge |
| CODE[7:0] | input | CMOS | sample, offset binary |
| RST_N | input | CMOS | asynchronous reset of the encoder, active low |
| FREEZE | input | CMOS | high freezes DEM: the pointer is PTR and the rotation is 0 |
| PTR[2:0] | input | CMOS | subarray that serves as the ULSB segment while FREEZE is high |
| IREF | input | 31.25 uA into the pin, pin near 0.7 V | reference current |
| IOUTP | output | 0 to 2 mA into 50 ohm | CODE x 7.8125 uA |
| IOUTN | output | 0 to 2 mA into 50 ohm | (259 - CODE) x 7.8125 uA |

IOUTN carries four LSB more than the complement of IOUTP, because unit 7 of the ULSB subarray always steers to IOUTN. The latency from the CODE pins to the output is one falling CLK edge (the encoder's register) and the next rising edge (the retiming latches).

The outputs are valid only once VBP has settled after power-up or after IREF returns. IREF alone charges VBP, which carries the gates of every source segment and its MIM capacitors, so this takes far longer than a clock period. The start-up time is not characterised.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; `signoff run signoff/caddis_nest.toml` runs every bench at every corner and holds each figure to the specification's limits, and `signoff run signoff/unit_array.toml` and `signoff run signoff/driver_row.toml` check the drawn array and the drawn driver row. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with KLU and XSPICE d_cosim | benches |
| xschem 3.4 | leaf schematics, netlisted by the Makefile |
| Verilator 5 | the encoder library for d_cosim (`ngspice vlnggen`) |
| Icarus Verilog 13 | the real-number model, the encoder's logic bench and reset test, the encoder self-check, and the RTL side of the stand-in decoder's test |
| OpenROAD flow scripts (`$FLOW_HOME`), Yosys, OpenROAD | the encoder's flow bench on sky130hd (flow/, caddis/flow.py) |
| Magic 8.3, Netgen, KLayout | the drawn unit array (layout/unit_array.tcl), its DRC, LVS and extraction through signoff, and its picture |
| Python 3 (3.11 or later) with numpy, scipy, pytest, matplotlib | measurements, tester procedure, model runner, tests, the datasheet's plots |

The kit is sky130A under `$PDK_ROOT` (default /opt/pdk). `make sim` and `make test` make a virtual environment in build/venv from the first python3 on the PATH and install requirements.txt into it, because a system Python refuses installs of its own (externally managed). Every Python step of the Makefile and of the benches runs from that environment. `.ci/run` checks that every tool is present.

## Run time

The whole of `.ci/run` of commit cbdfdaa in a fresh clone with an empty HOME took 5276 s (88 minutes) on this 8-core machine and exited 0: caddis_nest SIGNOFF OPEN (spec 16 of 16, goals 13 of 15 with the two open goals in signoff/pending, faults 3 of 3), unit_array SIGNOFF PASS, driver_row SIGNOFF PASS, 430 tests passed. Its processes used 390.4 CPU minutes of user time and 6.2 of system time, 397 in all. That is far over both aims, 30 minutes and 180 CPU minutes: the driver row's own bench takes 40 to 48 minutes a corner on its extraction with resistance (64 982 resistors), its lane holds three runs of 3.1 GB at once, which leaves the DAC's configuration three runs at once instead of six, and every run took about twice as long as in the CI run of commit f7317c2 (2758 s and 198 CPU minutes, with the row's bench at 18 to 20 minutes a corner on 114 617 resistors). The row's bench has a time-out of 90 minutes (`minutes` of its bench in signoff/driver_row.toml), about twice its slowest corner here. Memory in use peaked at 18.8 GB, and the largest ngspice process held 2.96 GB at a 5 s sample. The CI run of commit 7e8ba09, before the driver row, took 1204 s and 107 CPU minutes.

The DAC's configuration runs three sign-off runs at once, and beside it run the tests and one lane for each single block's configuration. The time of each run below comes from its run folder's file times in the CI run of commit cbdfdaa; every run is one single-threaded process, so these are close to its CPU time.

| part | runs | minutes per run | minutes in all |
|---|---|---|---|
| ramp | 18 (3 corners, 5 seeds, and nominal) | 2.1 to 3.2 | 48.5 |
| noise | 18 | 1.4 to 2.9 | 43.2 |
| step | 3 | 5.6 to 5.8 | 17.1 |
| tester | 5 (tt, 5 seeds) | 3.6 to 4.1 | 19.2 |
| sine | 3 | 5.6 to 6.1 | 17.4 |
| glitch | 3 | 2.4 to 2.6 | 7.6 |
| model | 12 (3 corners, 3 seeds, and nominal) | 3.9 to 5.9 | 56.1 |
| logic | 1 | 0.2 | 0.2 |
| flow | 1 (two threads) | 6.7 | 6.7 |
| faults | sine at tt, model at 3 corners, logic | | 810 s of the run |
| driver row alone (signoff/driver_row.toml) | DRC 31 s, LVS 59 s, extraction with resistance 222 s, 3 bench runs at once, 2 faults 79 s | 39.5 to 47.8 | 130.9 for the bench, 3094 s of the run |
| unit array alone (signoff/unit_array.toml) | DRC 199 s, LVS 52 s, extraction with resistance 386 s, 3 bench runs, 1 fault 68 s | 0.6 to 1.3 | 3.1 for the bench, 1205 s of the run |
| tests | 430, one process | | 6.6 (398 s beside the DAC's run) |
| builds | netlists, the encoder library, both layouts, the virtual environment | | about 1 |

The model bench took 3.9 to 5.9 minutes a run beside the other runs; alone at tt it took 116 s before the drivers' resize (design notes, CI time on the drawn array).

A whole-core run holds up to 3.0 GB with the schematic drivers (the largest process of this CI run), and 3.08 GB (step) to 3.19 GB (tester) with the driver row's capacitance-only extraction, measured on the first extracted row before anything else was drawn (design notes, Driver row drawn). The Makefile budgets 3.39 GB a run (the earlier largest run, 2.94 GB, plus 15 %) and reserves 2 GiB for the tests and the unit array's lane and three runs of 3.61 GB (its largest run, 3.14 GB, plus 15 %; the largest process of this CI run held 3.10 GB by /usr/bin/time around `.ci/run`) for the driver row's lane, which gives the DAC three runs at once on 23 GiB.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: unit_cell, half_cell, quarter_cell, switch_driver, clock_inverter, bias_gen |
| spice/ | hand-written levels: unit_array and driver_row (also the drawn blocks' LVS schematics), clock_tree with the wire plan, caddis_nest (analog core) |
| rtl/ | dem_encoder and its d_cosim wrapper |
| model/ | caddis_nest_model, the real-number model |
| flow/ | the encoder's ORFS configuration, constraints and timing script |
| benches/ | ngspice decks of the sign-off benches |
| caddis/ | measurements, the driver row's bench, the DEM redraw noise, the production tester procedure, the array's device probes, the sine stimulus generator, the model bench and runner, the logic and flow benches |
| layout/ | Magic Tcl scripts of the unit array and the driver row, the switch row's order they share, and the script of their pictures |
| signoff/ | sign-off configurations (the macro, the drawn array alone and the drawn driver row alone), the locked limits and the pending list |
| tests/ | unit tests, block decks (tests/cases), planted faults (tests/faults) and planted measurement slips (tests/slips) |
| crossings/ | configuration of the crossings run, `make crossings`, outside CI |
| doc/ | datasheet with its plots and their scripts (plots.py, summary.py), design review, design notes, crossings and the layout picture |
