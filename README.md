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

All figures below come from the schematic netlists (no layout is drawn yet), from the run named under the table. Rows marked extracted in the specification are still judged on the schematic until the array is drawn.

| row | limit | worst | where | status |
|---|---|---|---|---|
| DNL, pointer frozen, 5 seeds a corner | at most 0.5 LSB | 0.115 LSB | ss_cold seed 5 | met on the schematic |
| INL, endpoint line, 5 seeds a corner | at most 0.8 LSB | 0.149 LSB | ss_cold seed 5 | met on the schematic |
| output noise at 10 MHz, code 128 (.noise estimate of a clocked circuit) | at most 50 pA/rtHz | 13.3 pA/rtHz | ff_hot | met on the schematic |
| full-scale step settling to 0.5 LSB | at most 4.0 ns | 1.50 ns | ss_cold | met on the schematic |
| tester reconstruction, 5 seeds | at most 0.05 LSB | 0.0002 LSB | tt | met on the schematic |
| power, DEM on, full-scale sine | at most 10 mW | 4.63 mW | tt | met on the schematic |
| sine error against the best-fit line, whole circuit with the encoder | at most 1 LSB | 0.0027 LSB | ss_cold | met on the schematic |
| SFDR, DEM gain, model agreement | see the specification | not built | | listed in signoff/pending |
| encoder bench, reset test, flow | see the specification | not built | | listed in signoff/pending |

The project's own figures, with goals: full scale 1.948 to 1.998 mA at nominal devices (goal 1.892 to 2.092 mA), least Vds - Vdsat 214 mV (goal at least 100 mV), VBP kick 0.004 mV (goal at most 0.05 mV), common-node swing 37 mV (goal at most 50 mV) and pair current 92.4 % (goal at least 90 %), each the worst over the three corners.

Run: `bash .ci/run` in a fresh clone of commit 01dd208 (`signoff run signoff/caddis_nest.toml`), on the schematic netlists. The sine error at nominal devices does not include mismatch, because the sine bench runs without seeds; DEM then has nothing to average.

## Set-up

Build the netlists and the encoder library, then run the sine bench at the typical corner:

    make sim BENCH=sine CORNER=tt

Run the tests, which are the measurement unit tests followed by the whole sign-off run:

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
| signoff | the project's sign-off; `signoff run signoff/caddis_nest.toml` runs every bench at every corner and holds each figure to the specification's limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with KLU and XSPICE d_cosim | benches |
| xschem 3.4 | leaf schematics, netlisted by the Makefile |
| Verilator 5 | the encoder library for d_cosim (`ngspice vlnggen`) |
| Icarus Verilog 13 | encoder self-check, and the RTL side of the stand-in decoder's test |
| Magic 8.3, Netgen, KLayout | the drawn unit array (layout/unit_array.tcl), its DRC, LVS and extraction through signoff, and its picture |
| Python 3.11 with numpy, scipy, pytest | measurements, tester procedure, tests |

The kit is sky130A under `$PDK_ROOT` (default /opt/pdk). `make sim` and `make test` install the Python packages from requirements.txt, and `.ci/run` checks that every tool is present.

## Run time

CPU time of one run of each bench, measured with `signoff sim` on this machine (8 cores):

| bench | runs in `signoff run` | CPU per run |
|---|---|---|
| ramp | 18 (3 corners, nominal and 5 seeds) | about 2.6 min (ss_cold) |
| tester | 6 (tt, nominal and 5 seeds) | about 1.7 min |
| noise | 3 | under 1 min |
| step | 3 | about 2.5 min |
| sine | 3, and 1 more for the planted fault | about 13 min |

The whole of `.ci/run` (build, 42 tests, `signoff run` with the planted fault) took 1459 s in a fresh clone of commit 01dd208 on this 8-core machine, against a budget of 30 minutes on 8 cores. It has not been timed on 2 cores; the sine runs set its length there.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: unit_cell, half_cell, quarter_cell, switch_driver, clock_inverter, bias_gen |
| spice/ | hand-written levels: unit_array, clock_tree, caddis_nest (analog core) |
| rtl/ | dem_encoder and its d_cosim wrapper |
| benches/ | ngspice decks of the sign-off benches |
| caddis/ | measurements, the production tester procedure, the sine stimulus generator |
| layout/ | Magic Tcl script of the unit array and the script of its picture |
| signoff/ | sign-off configurations (the macro, and the drawn array alone), the locked limits and the pending list |
| tests/ | unit tests, block decks (tests/cases) and planted faults (tests/faults) |
| doc/ | design review and design notes |
