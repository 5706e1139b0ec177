# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, on the drawn array (source matrix and switch row, capacitance-only extraction) with the schematics of the drivers, the clock tree and the bias generator. The noise bench covers the bias generator and the array (operating point, stack margins and output noise at code 128, nominal devices), and the step bench covers the clock tree, the switch drivers and the array's switching (full-scale step from the encoder at pointer 0). The passives are typical except where a case names them.

Command, from the repository root, run with the noise and step benches, nodesets and netlists of commit 97e0ff2:

    make crossings JOBS=4

which runs `signoff sim crossings/caddis_nest_crossings.toml noise step --corner ss_cold_low,ss_hot_low,ff_hot_low,ff_cold_high,ff_passives_high,ss_passives_low -j 4 --out build/crossings`. The figures below are from that run.

| case | process | temp | supply | passives |
|---|---|---|---|---|
| ss_cold_low | ss | -40 C | 1.7 V | typical |
| ss_hot_low | ss | 85 C | 1.7 V | typical |
| ff_hot_low | ff | 85 C | 1.7 V | typical |
| ff_cold_high | ff | -40 C | 1.9 V | typical |
| ff_passives_high | ff | 85 C | 1.9 V | res and cap high |
| ss_passives_low | ss | -40 C | 1.7 V | res and cap low |

## Noise bench

| case | margin_mv | thermal_pa | inoise_pa | op_aids |
|---|---|---|---|---|
| ss_cold_low | 160.6 | 9.55 | 9.55 | 0 |
| ss_hot_low | 126.4 | 10.67 | 10.67 | 0 |
| ff_hot_low | 205.1 | 10.71 | 10.71 | 0 |
| ff_cold_high | 191.9 | 9.62 | 9.62 | 2 |
| ff_passives_high | 231.6 | 10.72 | 10.72 | 0 |
| ss_passives_low | 160.6 | 9.58 | 9.58 | 0 |

The runs have no mismatch, so the redraw term is near zero and inoise_pa is the thermal part. The least margin over the crossings is 126 mV, at ss 85 C 1.7 V, where the pfet thresholds are lowest and VBP highest. Every noise figure is far inside 50 pA/rtHz.

At ff_cold_high both operating points of the noise bench (one for each output's noise analysis) needed dynamic gmin stepping, so op_aids is 2 and the run took 14 minutes. The figures come from a converged operating point and agree with the neighbouring cases. This case is listed in signoff/pending. We narrowed it down with operating points only, in scratch decks:

- The whole core's noise deck fails Newton from the start and converges by gmin stepping whether the drivers carry four nodesets each, none, or all sixteen, whether VBP and VBC carry the harness's guesses, the exact solution or nothing, and with 1 Tohm shunts on every node. The result is the same (VBP 0.515 V, VBC 0.760 V) in every variant.
- The bias generator alone converges directly in 9 iterations.
- One switch driver with its leaf inverter alone needs gmin stepping at ff and tt, -40 C and -20 C, from 1.8 V up, and converges directly at ff 27 C 1.9 V, ff -40 C 1.7 V and ss -40 C 1.9 V.

So Newton does not reach the driver's DC solution from ngspice's junction start when the devices are cold and strong, and the sign-off corners (ss -40 C 1.7 V, tt 27 C 1.8 V, ff 85 C 1.9 V) stay clear of it. Which loop of the driver oscillates was not found. The earlier report of a stall at this case came from the cost of gmin stepping with all sixteen nodesets of every driver on Sparse 1.3 (over 1000 iterations at about a second each, because ngspice clears every nodeset's row against all 19067 nodes on each iteration); with four nodesets a driver the same case finishes.

## Step bench

| case | settle_ns | vbp_kick_mv | node_swing_mv | pair_current_pct | skew_ps | edge_skew_ps |
|---|---|---|---|---|---|---|
| ss_cold_low | 1.435 | 0.0035 | 22.0 | 88.0 | 0.031 | 0.63 |
| ss_hot_low | 1.463 | 0.0029 | 25.7 | 91.2 | 0.036 | 0.51 |
| ff_hot_low | 1.294 | 0.0024 | 32.7 | 90.4 | 0.045 | 2.06 |
| ff_cold_high | 1.161 | 0.0015 | 17.9 | 85.1 | 0.031 | 0.39 |
| ff_passives_high | 1.208 | 0.0017 | 26.5 | 89.1 | 0.050 | 1.05 |
| ss_passives_low | 1.435 | 0.0035 | 22.1 | 87.9 | 0.022 | 1.41 |

Settling (at most 4 ns), VBP kick (at most 0.05 mV), node swing (at most 50 mV), skew (at most 6 ps) and edge skew (at most 3 ps) are met at every crossing. The pair current misses its goal of 90 % at four crossings (85.1 % at ff_cold_high to 89.1 % at ff_passives_high), as it does at the sign-off corners; the goal is listed in signoff/pending with these figures.
