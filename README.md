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

Every figure below comes from the `signoff run` of signoff/caddis_nest.toml and signoff/unit_array.toml on commit afeba1b, and is the worst over the corners and seeds that its row names. The DAC's rows are judged with the drawn unit array extracted with capacitance only, and the drivers, clock tree and bias generator as schematic netlists with the wire plan of the floorplan. Power is over its limit on the drawn array and is listed in signoff/pending. The model's rows take the model's parameters from the same runs. The datasheet (doc/datasheet.md) gives every figure with its least, typical and greatest value.

| row | limit | worst | where | status |
|---|---|---|---|---|
| DNL, pointer frozen, 5 seeds a corner | at most 0.5 LSB | 0.049 LSB | ss_cold seed 5 | met on the extracted array |
| INL, endpoint line, 5 seeds a corner | at most 0.8 LSB | 0.047 LSB | ss_cold seed 3 | met on the extracted array |
| output noise at 10 MHz, code 128, 5 seeds a corner (.noise estimate in RSS with the DEM redraw noise) | at most 50 pA/rtHz | 26.5 pA/rtHz | ss_cold seed 3 | met on the extracted array |
| full-scale step settling to 0.5 LSB | at most 4.0 ns | 2.84 ns | ss_cold | met on the extracted array |
| tester reconstruction, 5 seeds | at most 0.05 LSB | 0.00013 LSB | tt seed 2 | met on the extracted array |
| SFDR, DEM on, 3 seeds a corner | at least 56 dBc | 66.9 dBc | ss_cold seed 3 | met by the model |
| SFDR stretch | at least 62 dBc | 66.9 dBc | ss_cold seed 3 | met by the model |
| DEM gain (stretch) | at least 6 dB | -0.02 dB | ff_hot seed 3 | missed by the model, out of reach (signoff/pending) |
| power, DEM on, full-scale sine | at most 10 mW | 12.2 mW | tt | missed on the extracted array (signoff/pending) |
| model against the transistors, every tested code | at most 0.15 LSB | 0.0020 LSB | ss_cold seed 1 | met |
| sine error against the best-fit line, whole circuit with the encoder | at most 1 LSB | 0.012 LSB | ss_cold | met on the extracted array |
| encoder's self-checking bench and reset test | 0 failures, 0 unknowns | 0 of 78 868 checks, 0 | | met |
| encoder flow: routing violations, slack slow and fast | 0, at least 0 ns | 0, 0.365 ns, 0.217 ns | | met |
| systematic INL of the drawn array alone, nominal devices | at most 0.8 LSB | 0.013 LSB | ff_hot | met on the extracted array (resistance included) |

The noise splits into a thermal part of 9.5 to 10.7 pA/rtHz (the worse output, every corner) and a redraw part of up to 24.7 pA/rtHz over the 15 seeds, from each seed's own subarray currents. With the unit sigma measured in each run (up to 0.125 %), the part that 99 % of parts stay under gives at most 40.2 pA/rtHz in RSS with the thermal part (goal at most 47.9 pA/rtHz). The redraw noise of the drawn array's IR drop is 0.14 to 0.18 pA/rtHz (extracted array alone). The redraw noise of the switching times, from the model with measured delays and equal currents, is 3.2 to 5.7 pA/rtHz at nominal devices and 4.9 to 17.9 pA/rtHz over the nine seeded runs (goal at most 10, unmet and listed in signoff/pending). With every term at its worst, from different runs, the RSS is 32.4 pA/rtHz, under the limit of 50.

The project's own figures, with goals, worst over the three corners: full scale 1.946 to 1.992 mA (goal 1.892 to 2.092 mA), least Vds - Vdsat 200.4 mV at nominal tt and 146.1 mV over the seeds (goal at least 100 mV), VBP kick 0.024 mV (goal at most 0.05 mV), common-node swing 29.9 mV (goal at most 50 mV), pair current 86.6 % (goal at least 90 %, unmet and listed in signoff/pending), skew between the subarrays' mean switching times 0.30 ps (goal at most 7 ps) and between a pair's turn-on and turn-off 0.74 ps (goal at most 3 ps). Every ramp, tester and noise run converged without gmin or source stepping (op_aids 0 in all 41 runs). The drawn array alone gives a source supply spread of 0.019 mV (goal at most 0.3 mV) and a spread of the subarray means of 0.0014 mV (goal at most 0.025 mV).

The sine error at nominal devices does not include mismatch, because the sine bench runs without seeds; DEM then has nothing to average.

The drivers were resized for the drawn array's gate lanes, which carry 115 to 117 fF each, and they draw about three times the current of the drivers sized for the schematic array, so the power of 4.81 mW on the schematic array (CI run of commit 015759b) is 12.2 mW on the drawn one. doc/design_notes.md records the six attempts at the drivers and the one at their power. The crossings of the specification's ranges are in doc/crossings.md, run on the schematic array before the lanes were drawn, and not yet run with the drawn array.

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

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; `signoff run signoff/caddis_nest.toml` runs every bench at every corner and holds each figure to the specification's limits, and `signoff run signoff/unit_array.toml` checks the drawn array. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with KLU and XSPICE d_cosim | benches |
| xschem 3.4 | leaf schematics, netlisted by the Makefile |
| Verilator 5 | the encoder library for d_cosim (`ngspice vlnggen`) |
| Icarus Verilog 13 | the real-number model, the encoder's logic bench and reset test, the encoder self-check, and the RTL side of the stand-in decoder's test |
| OpenROAD flow scripts (`$FLOW_HOME`), Yosys, OpenROAD | the encoder's flow bench on sky130hd (flow/, caddis/flow.py) |
| Magic 8.3, Netgen, KLayout | the drawn unit array (layout/unit_array.tcl), its DRC, LVS and extraction through signoff, and its picture |
| Python 3.11 with numpy, scipy, pytest, matplotlib | measurements, tester procedure, model runner, tests, the datasheet's plots |

The kit is sky130A under `$PDK_ROOT` (default /opt/pdk). `make sim` and `make test` install the Python packages from requirements.txt, and `.ci/run` checks that every tool is present.

## Run time

Wall time of each bench's runs in the CI run of commit 015759b, on the schematic array, with eight runs sharing the 8-core machine. Every run is one process on one thread, so this is close to its CPU time. Each whole-core ngspice run holds 2 to 3 GB, and the Makefile sets signoff's parallel runs from the cores and the free memory (3 GB a run).

| bench | runs in `signoff run` | time per run |
|---|---|---|
| ramp | 18 (3 corners, nominal and 5 seeds) | 1.6 to 2.6 min, 2.1 on average |
| noise | 18 (3 corners, nominal and 5 seeds) | 0.6 to 1.7 min, 1.0 on average |
| step | 3 | 1.3 to 1.5 min |
| tester | 5 (tt, 5 seeds) | about 2.0 min |
| sine | 3 | 5.8 to 6.3 min |
| model | 12 (3 corners, nominal and 3 seeds) | 2.4 to 4.2 min, 3.1 on average |
| logic | 1 | 6 s |
| flow | 1 (two threads) | 3.3 min |
| unit array alone (signoff/unit_array.toml) | DRC, LVS, extraction with resistance, 3 bench runs, 1 fault | extraction 203 s, bench runs 210 s, fault 34 s |

With the drawn array extracted in the DAC the runs are longer: `signoff run signoff/caddis_nest.toml -j 6` on commit afeba1b took 45 minutes (219 CPU minutes), its three faults included, over the aim of 30 minutes for the whole of CI. The per-bench times of that run were not collected. Each whole-core run held up to 2.7 GB, and three step runs beside a ramp and a seeded noise bench exhausted the 23 GB of this machine once, so the Makefile's budget of 3 GB a run stands. The whole of `.ci/run` of commit a930a31 in a fresh clone with an empty HOME took 3303 s with seven runs at once and peaked at 20.1 GB, so CI is over its aim of 30 minutes by the extracted array's longer runs (the DAC's spec check alone took 2245 s and its faults 701 s).

The whole of `.ci/run` took 1708 s in a fresh clone of commit 015759b on this 8-core machine, inside the aim of 30 minutes. The DAC's benches took 1026 s of it, its three planted faults 333 s and the 343 tests 86 s, and the drawn array's configuration most of the rest. With eight runs at once the memory in use peaked at 24.1 GB, but other whole-core runs shared the machine at the time. The same `.ci/run` of commit 8af152b on an otherwise idle machine took 1619 s and peaked at 18.1 GB, and its largest single process held 2.3 GB, so the Makefile allows 3 GB a run, which still gives eight runs at once here. It has not been timed on 2 cores.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: unit_cell, half_cell, quarter_cell, switch_driver, clock_inverter, bias_gen |
| spice/ | hand-written levels: unit_array (also the drawn array's LVS schematic), clock_tree with the wire plan, caddis_nest (analog core) |
| rtl/ | dem_encoder and its d_cosim wrapper |
| model/ | caddis_nest_model, the real-number model |
| flow/ | the encoder's ORFS configuration, constraints and timing script |
| benches/ | ngspice decks of the sign-off benches |
| caddis/ | measurements, the DEM redraw noise, the production tester procedure, the array's device probes, the sine stimulus generator, the model bench and runner, the logic and flow benches |
| layout/ | Magic Tcl script of the unit array and the script of its picture |
| signoff/ | sign-off configurations (the macro, and the drawn array alone), the locked limits and the pending list |
| tests/ | unit tests, block decks (tests/cases), planted faults (tests/faults) and planted measurement slips (tests/slips) |
| crossings/ | configuration of the crossings run, `make crossings`, outside CI |
| doc/ | datasheet with its plots and their scripts (plots.py, summary.py), design review, design notes, crossings and the layout picture |
