# caddis-nest datasheet

caddis-nest is an 8-bit, 100 MS/s current-steering transmit DAC hard macro in SKY130 (sky130A) for the baseband of a low-IF transceiver. It sources up to 2 mA from VDDA into 50 ohm per side with 2 pF of pad load, so each output swings 0 to 100 mV. The code is split into 3 MSB, 3 ULSB and 2 binary LSB bits. Nested-segment dynamic element matching (DEM) picks, every clock, one of eight subarrays of eight 31.25 uA units to serve as the ULSB segment while the MSB thermometer bits rotate over the other seven, which turns the units' mismatch into white noise instead of spurs. FREEZE and PTR stop the rotation and set the pointer, so that a production tester can measure every unit, and the tester procedure recovers every unit and LSB current from DC readings at a listed code set. The macro has no trim.

## Block diagram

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

| block | function |
|---|---|
| dem_encoder | LFSR draw of pointer and rotation, MSB rotator over the seven-subarray ring, one-hot ULSB subarray select, delay equaliser; registers on the falling CLK edge of a tree leaf |
| clock_tree | inverter tree with one branch per eighth of the switch row (eight units, one of each subarray) and one for the half and quarter cells, wire loads from the floorplan |
| switch_driver | retiming latch, transparent while its clock is high, and an output stage whose low crossing keeps both switches conducting through a transition |
| unit_array | 64 units of 31.25 uA (four pfet_01v8 segments of W = 35 um, L = 12 um), half and quarter cell, pfet_01v8_lvt cascode and switch pair; drawn as a common-centroid source matrix whose DC source lines run to a row of cascodes and switch pairs, each directly above its driver |
| bias_gen | NMOS diode at IREF, NMOS sinks into a wide-swing cascode PMOS replica, cap_mim_m3_1 on VBP and VBC |

## Pins

| pin | direction | function |
|---|---|---|
| VDDA | supply | array and bias supply |
| VDDD | supply | clock tree, switch drivers and encoder |
| VSS | ground | common ground |
| CLK | input | sample clock; the outputs update after its rising edge |
| CODE[7:0] | input | sample, offset binary |
| RST_N | input | asynchronous reset of the encoder, active low |
| FREEZE | input | high stops DEM: the pointer is PTR and the rotation 0 |
| PTR[2:0] | input | subarray that serves as the ULSB segment while FREEZE is high |
| IREF | input | reference current |
| IOUTP | output | CODE x 7.8125 uA |
| IOUTN | output | (259 - CODE) x 7.8125 uA, since unit 7 of the ULSB subarray always steers to IOUTN |

The latency from the CODE pins to the outputs is one falling CLK edge (the encoder's register) and the next rising edge (the retiming latches).

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.7 | 1.8 | 1.9 | V |
| junction temperature | -40 | 27 | 85 | C |
| CLK frequency | | 100 | | MHz |
| IREF, sourced into the pin | | 31.25 | | uA |
| load per output | | 50 ohm to VSS with 2 pF | | |

The corners of the sign-off run are tt (1.8 V, 27 C), ss_cold (ss devices, 1.7 V, -40 C, resistance and capacitance high) and ff_hot (ff devices, 1.9 V, 85 C, resistance and capacitance low).

The outputs are valid only once VBP has settled after power-up or after IREF returns. IREF alone charges VBP, which carries the gates of every source segment and its MIM capacitors, so this takes far longer than a clock period. The start-up time is not characterised.

## Electrical characteristics

Every figure comes from the `signoff run` of signoff/caddis_nest.toml and signoff/unit_array.toml in the `.ci/run` of commit f7317c2 in a fresh clone, collected by doc/summary.py. Typical is tt with nominal devices, and min and max run over the three corners and, where a row has seeds, over the seeds. The DAC's figures are simulated with the drawn array (source matrix and switch row) extracted with capacitance only, and the drivers (resized for their random delay), clock tree, bias generator and wires as schematic netlists with the wire plan of the floorplan, so signoff labels them "met on the schematic". The model's figures come from the real-number model with each run's measured element currents, delays and glitch charges.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| resolution | | | 8 | | bit | |
| full-scale current, IOUTP | code 255 less code 0, 15 seeded and 3 nominal runs | 1.946 | 1.974 | 1.992 | mA | extracted array |
| DNL | pointer frozen, every code | | 0.0012 | 0.054 | LSB | extracted array |
| INL | endpoint line, pointer frozen | | 0.0014 | 0.052 | LSB | extracted array |
| INL of the drawn array alone | nominal extracted unit currents, pointer 0 | 0.0024 | 0.0026 | 0.0030 | LSB | extracted array alone |
| settling to 0.5 LSB | full-scale step, both edges and outputs | 1.19 | 1.27 | 1.41 | ns | extracted array |
| glitch impulse | mid-scale carry, 127 to 128 and back, either output or the difference, into 50 ohm, nominal devices | 0.062 | 0.066 | 0.073 | pV s | extracted array |
| subarray skew | spread of the eight subarrays' mean switching times | 0.031 | 0.032 | 0.036 | ps | extracted array |
| edge skew | turn-on against turn-off delay of a pair | 0.70 | 0.77 | 0.95 | ps | extracted array |
| common-node swing | full-scale step | 19.4 | 19.4 | 21.9 | mV | extracted array |
| least pair current | full-scale step, against steady | 88.4 | 89.4 | | % | extracted array |
| VBP kick | full-scale step | 0.0015 | 0.0019 | 0.0033 | mV | extracted array |
| least Vds - Vdsat | source, cascode, switch, bias sinks, code 128 | 141.0 | 200.4 | | mV | extracted array |
| sine error | whole circuit with the encoder, DEM on, best-fit line | 0.0019 | 0.0019 | 0.0026 | LSB | extracted array |
| SFDR, DEM on | 1843/4096 fs, 4096 samples | 67.0 | 67.1 | 67.2 | dBc | model |
| SFDR, pointer frozen | worst of the eight pointers | 67.0 | 67.1 | 67.2 | dBc | model |
| DEM gain | SFDR with DEM on less frozen | -0.04 | 0.00 | 0.01 | dB | model |
| model against transistors | every tested code, pointer 0 | 0.0007 | 0.0007 | 0.0016 | LSB | model and extracted array |
| tester reconstruction | unit and LSB currents, tt, 5 seeds | 0.00013 | | 0.00013 | LSB | extracted array |
| power | analog blocks and clock tree, DEM on, full-scale sine | 5.14 | 5.69 | 6.46 | mW | extracted array |
| power from VDDA | array and bias | 3.43 | 3.68 | 3.91 | mW | extracted array |
| power from VDDD | drivers and clock tree | 1.71 | 2.01 | 2.54 | mW | extracted array |

The power at tt, 1.8 V, 27 C is the specification's condition. The power at ss_cold and ff_hot is at 1.7 V and 1.9 V. The drawn array's source supplies spread by 0.021 mV and its subarray means by 0.0021 mV at full scale (extracted with resistance).

The encoder passes its self-checking bench (0 failures in 78 868 checks) and its reset test (no unknown output), and the kit's stock flow routes it with no violation and 0.365 ns and 0.217 ns of worst slack at the slow and fast corners with a 5 % derate.

## Noise

The output noise at 10 MHz, code 128, DEM on, has four parts. The thermal part is the .noise estimate over |Zout| on the worse output. The mismatch redraw part is the noise that DEM makes of the subarrays' unequal currents, from the noise bench's own element sweep and, beside it, from the model with the tester-recovered currents of the same seed. The IR redraw part comes from the drawn array's nominal extracted subarray currents, and the skew redraw part from the model with the measured delays and equal currents. All in pA/rtHz, `.ci/run` of commit f7317c2, extracted array, schematic drivers.

| corner and seed | thermal | mismatch redraw, noise bench | mismatch redraw, model | IR redraw | skew redraw | RSS |
|---|---|---|---|---|---|---|
| tt nominal | 10.23 | 0.00 | 0.00 | 0.52 | 3.19 | 10.73 |
| tt seed 1 | 10.23 | 19.29 | 19.24 | 0.52 | 11.21 | 24.55 |
| tt seed 2 | 10.23 | 17.69 | 17.80 | 0.52 | 7.56 | 21.80 |
| tt seed 3 | 10.23 | 23.59 | 23.61 | 0.52 | 8.89 | 27.22 |
| ss_cold nominal | 9.52 | 0.01 | 0.00 | 0.59 | 4.73 | 10.65 |
| ss_cold seed 1 | 9.52 | 22.70 | 22.61 | 0.59 | 14.79 | 28.72 |
| ss_cold seed 2 | 9.52 | 20.02 | 20.22 | 0.59 | 10.06 | 24.35 |
| ss_cold seed 3 | 9.51 | 26.61 | 26.64 | 0.59 | 13.02 | 31.12 |
| ff_hot nominal | 10.76 | 0.00 | 0.00 | 0.48 | 2.11 | 10.97 |
| ff_hot seed 1 | 10.76 | 17.38 | 17.35 | 0.48 | 7.91 | 21.92 |
| ff_hot seed 2 | 10.76 | 16.27 | 16.35 | 0.48 | 5.39 | 20.24 |
| ff_hot seed 3 | 10.75 | 21.73 | 21.75 | 0.48 | 7.38 | 25.35 |

The bench's and the model's mismatch redraw agree within 1.0 % in every seed. The noise row itself runs five seeds a corner and is worst at ss_cold seed 3, with 28.26 pA/rtHz (9.51 thermal, 26.61 redraw), the same part as the model's seed 3. With every term at its worst, from different runs (10.76 thermal, 26.61 mismatch redraw, 0.59 IR, 14.79 skew), the RSS is 32.3 pA/rtHz, under the limit of 50.

With FREEZE high the redraw parts are gone and the output noise is the thermal part alone, 9.5 to 10.8 pA/rtHz, while the mismatch then stays in place as static error (DNL and INL above) and SFDR is the frozen figure above. DEM on and frozen give the same SFDR within 0.06 dB at this matching, because the 8-bit quantizer's 67.4 dBc on this record bounds both.

## Glitch impulse

The net glitch impulse of the mid-scale carry, code 127 to 128 and back at frozen pointer 0, into 50 ohm: the area of each output over the clock period after the carry, less an ideal one-LSB step placed at the array's own delay (the halfway crossing of the 0 to 127 step one clock earlier in the same transient). The whole core is simulated with the drawn array (glitch bench, capacitance-only extraction, nominal devices, `.ci/run` of commit f7317c2). All in pV s.

| corner | delay | IOUTP, up | IOUTN, up | difference, up | IOUTP, down | IOUTN, down | difference, down |
|---|---|---|---|---|---|---|---|
| tt | 561 ps | -0.000 | 0.000 | -0.001 | 0.033 | -0.033 | 0.066 |
| ss_cold | 667 ps | 0.013 | -0.013 | 0.027 | 0.037 | -0.036 | 0.073 |
| ff_hot | 495 ps | -0.007 | 0.007 | -0.014 | 0.031 | -0.031 | 0.062 |

The units that turn on and those that turn off put nearly equal and opposite gate feedthrough on each output, so the net impulse stays under 0.08 pV s, about 2 % of one LSB held for a clock period (3.9 pV s). The model, which adds each element's delay and charge as measured on a full-scale toggle and places the ideal step at their current-weighted mean delay, gives 0.001 (IOUTP, up) and 0.022 (IOUTP, down) at tt and up to 0.073 pV s over the seeded runs (model bench, same run). The settling of the full-scale step is in the table above.

## Plots

The plots are drawn by doc/plots.py from the run folders of the signoff run in the `.ci/run` of commit f7317c2, and each title names the array that its run simulated: DNL and INL of the worst seed (ramp bench, extracted array), the full-scale step at the three corners (step bench, extracted array), and the model's spectrum of a 1843/4096 fs sine in the run with the highest spur, with DEM on and at the worst frozen pointer. The layout pictures are drawn by layout/render_png.py from the GDS of layout/unit_array.tcl and layout/driver_row.tcl.

![DNL and INL](linearity.png)

![full-scale step](step.png)

![model spectrum](spectrum.png)

![unit array layout](unit_array.png)

![driver row layout](driver_row.png)

## Driver row

The drivers and their clock tree are drawn as one block of 662 by 75.5 um under the switch row (layout/driver_row.tcl) and signed off alone in signoff/driver_row.toml, on an extraction with resistance, with the array's schematic as the load of every gate line and CLK driven from its pin. Its figures come from the `.ci/run` of commit cbdfdaa, on the rail tap contacts drawn since the tables above were run. The DAC's configuration does not simulate the drawn row yet (signoff/pending), so the DAC's figures above come from the schematic drivers and tree.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| spread of the eight subarrays' mean switching times | from the CLK pin, every driver switching, both edges, nominal devices | 0.47 | 0.56 | 0.93 | ps | extracted row alone |
| spread of all 66 switching times | same | 5.2 | 5.5 | 6.6 | ps | extracted row alone |
| CLK pin to gate crossing | mean over the 66 pairs | 609 | 722 | 913 | ps | extracted row alone |
| CK edge at a driver | 20 to 80 %, either direction, slowest driver | 53.9 | 57.2 | 66.2 | ps | extracted row alone |
| droop change | every driver against a quarter toggling, worst of VDDD and VSS | 0.02 | 0.69 | 0.69 | mV | extracted row alone |
| delay shift | the quarter's units, full against quarter activity | 0.60 | 1.22 | 1.22 | ps | extracted row alone |
| GP or GN load | drawn wiring and switch gate | 6.46 | | 10.21 | fF | extracted row alone |
| GP against GN of one pair | | | 0.25 | 0.26 | % | extracted row alone |

The droop at the devices' drains and sources is 57 to 96 mV on VDDD and 56 to 79 mV on VSS with either pattern, because the clock tree, which toggles in both, draws most of the current and the row is fed at its centre pins only. The droop change is the difference of two such peaks read on a sample of the rail pieces, so it moves by up to about a millivolt with the sample, which follows the extraction's numbering of the pieces (doc/design_notes.md, Driver row bench past its time-out).

## Limitations

- The least pair current on a full-scale step is 88.4 to 89.4 % against the project's goal of 90 % (extracted array). Every cell dips at the same instant while the falling gate forms the turning-on switch's channel from the common node, and about 3 % of the dip comes from the coupling between each gate line and its common node in the drawn switch cell (doc/design_notes.md).
- The redraw noise of the switching times with mismatch reaches 14.8 pA/rtHz against a goal of 10 (model). The drivers were resized for their own random delay, whose spread at ss_cold fell from 20.5 to 7.5 ps, and the switch pair's threshold difference now sets most of it. The noise limit is still met with it in RSS.
- The DAC's figures are simulated with the schematic drivers and clock tree. The drawn driver row passes its own sign-off, but on its extraction a whole-core run took two to five times longer and some operating points needed gmin stepping (doc/design_notes.md, Driver row drawn).
- The DEM gain is at most 0.003 dB (model) against the stretch goal of 6 dB. The quantizer, not the mismatch, sets the SFDR at this matching, so DEM has no spur to remove. The same model with the units' deviations scaled up shows DEM gaining 3.8 dB at three times the present unit sigma and 12.5 dB at ten times, where the noise row would fail (doc/design_notes.md).
- The crossings were last run with the drivers before their resize. At ff, -40 C, 1.9 V (a crossing of the specification's ranges, outside CI) the noise bench's operating points need gmin stepping, because one switch driver's DC solution is not reached by Newton from the junction start when the devices are cold and strong; the run converges and meets its figures (doc/crossings.md, `make crossings` on the drawn array). The pair current misses its goal at four of the six crossings (85.1 to 91.2 %); every other figure of the noise and step benches meets its limit or goal at every crossing.
