# ICEM model

Written by ixems icem --sample cells/sample_icem_generated.toml.

## Networks fitted back

| figure | error (%) | limit (%) | result | values |
| --- | --- | --- | --- | --- |
| icem/network/rlc_10n/R | 0 | 5 | PASS | 0.1 ohm against 0.1 ohm |
| icem/network/rlc_10n/L | -0.03812 | 5 | PASS | 9.99619e-10 H against 1e-09 H |
| icem/network/rlc_10n/C | 0.03796 | 5 | PASS | 1.00038e-08 F against 1e-08 F |
| icem/network/rlc_100p/R | 0 | 5 | PASS | 1 ohm against 1 ohm |
| icem/network/rlc_100p/L | -0.06235 | 5 | PASS | 4.99688e-09 H against 5e-09 H |
| icem/network/rlc_100p/C | 0.0624 | 5 | PASS | 1.00062e-10 F against 1e-10 F |
| icem/network/rlc_1u/R | 0 | 5 | PASS | 0.01 ohm against 0.01 ohm |
| icem/network/rlc_1u/L | -0.01673 | 5 | PASS | 1.99967e-10 H against 2e-10 H |
| icem/network/rlc_1u/C | 0.0169 | 5 | PASS | 1.00017e-06 F against 1e-06 F |
| icem/network/rlc_close_bands/R | 0 | 5 | PASS | 0.5 ohm against 0.5 ohm |
| icem/network/rlc_close_bands/L | -0.02776 | 5 | PASS | 9.99722e-10 H against 1e-09 H |
| icem/network/rlc_close_bands/C | 0.02775 | 5 | PASS | 1.00028e-09 F against 1e-09 F |
| icem/network/source_z1/R | 0 | 5 | PASS | 0.1 ohm against 0.1 ohm |
| icem/network/source_z1/L | 0.007946 | 5 | PASS | 2.00016e-09 H against 2e-09 H |
| icem/network/source_z2/R | 0 | 5 | PASS | 0.2 ohm against 0.2 ohm |
| icem/network/source_z2/C | -0.008244 | 5 | PASS | 1.99984e-09 F against 2e-09 F |

## De-embedding ideal_source

| quantity | value |
| --- | --- |
| source | an ideal trapezoid of 100 mA, period 20 ns |
| Z1 fitted | 0.1 ohm, 2 nH (series R and L) |
| Z2 fitted | 0.2 ohm, 2000 pF (series R and C) |
| Rm | 0.9 ohm after 1 bank run (drop 83.97 mV, limit 100 mV) |
| window | 2 periods from 30 ns, 50 ps steps |
| bandwidth | 5 GHz |
| internal peak | 100 mA (101 mA within the bandwidth) |
| external peak | 93.29 mA |
| worst Iint error | 1.28% of the peak (limit 5%) at 34.95 ns |

![Iint of ideal_source](deembedding_ideal_source.svg)
