# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, on the schematic netlists (unit source L = 12, driver input inverter 1.26/2.52 um). The noise bench covers the bias generator and the array (operating point, stack margins and output noise at code 128, nominal devices), and the step bench covers the clock tree, the switch drivers and the array's switching (full-scale step from the encoder at pointer 0). The passives are typical except where a case names them.

Command, from the repository root:

    make crossings

which runs `signoff sim crossings/caddis_nest_crossings.toml noise step --corner ss_cold_low,ss_hot_low,ff_hot_low,ff_cold_high,ff_passives_high,ss_passives_low` into build/crossings. The figures below are from that run.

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
| ss_cold_low | 159.6 | 9.50 | 9.50 | 0 |
| ss_hot_low | 123.2 | 10.63 | 10.63 | 0 |
| ff_hot_low | 203.0 | 10.68 | 10.68 | 0 |
| ff_cold_high | not measured | not measured | not measured | |
| ff_passives_high | 229.5 | 10.70 | 10.70 | 0 |
| ss_passives_low | 159.6 | 9.52 | 9.52 | 0 |

The runs have no mismatch, so the redraw term is near zero and inoise_pa is the thermal part. The least margin over the crossings is 123 mV, at ss 85 C 1.7 V, where the pfet thresholds are lowest and VBP highest.

At ff_cold_high the noise bench failed: its first operating point did not converge within 10 minutes, and signoff stopped the run. A copy of that deck without the drivers' nodesets and with KLU (an operating point only, in a scratch folder) converged through dynamic gmin stepping in 28 s and gave a least stack margin of 190.9 mV, so the circuit has a healthy operating point there. The nodesets that let every operating point of the sign-off corners converge directly stall Newton at ff -40 C 1.9 V. This failure is listed in signoff/pending.

## Step bench

| case | settle_ns | vbp_kick_mv | node_swing_mv | pair_current_pct | skew_ps | edge_skew_ps |
|---|---|---|---|---|---|---|
| ss_cold_low | 1.632 | 0.0051 | 35.9 | 94.2 | 1.73 | 1.62 |
| ss_hot_low | 1.682 | 0.0035 | 24.2 | 96.1 | 1.61 | 1.73 |
| ff_hot_low | 1.365 | 0.0021 | 22.3 | 95.3 | 1.55 | 0.97 |
| ff_cold_high | 1.195 | 0.0019 | 24.9 | 94.2 | 1.44 | 1.04 |
| ff_passives_high | 1.252 | 0.0010 | 29.0 | 92.3 | 1.39 | 0.81 |
| ss_passives_low | 1.631 | 0.0051 | 35.7 | 94.4 | 1.50 | 1.64 |

Every step figure meets its limit or goal at every crossing (settling at most 4 ns, VBP kick at most 0.05 mV, node swing at most 50 mV, pair current at least 90 %, skew at most 7 ps, edge skew at most 3 ps).
