Test input of tests/test_quoted.py in the form of reports/seu.md, with figures made up for the test, on commit 0123abc, a made-up name.

# Upset study of ifg_dice_dff_1


## Storage nodes

| node | kind | stored value | temperature (C) | corner | critical charge | nearest same-bit partner (um) | nearest N to P partner (um) | Q glitch (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| M0 | hold_clk_high | 0 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M1 | hold_clk_high | 0 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M2 | hold_clk_high | 0 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M3 | hold_clk_high | 0 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S0 | hold_clk_low | 0 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S1 | hold_clk_low | 0 | -40 | typ_1p20V_25C | 5 fC | 9.735 | 5.540 | 900 |
| S2 | hold_clk_low | 0 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S3 | hold_clk_low | 0 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M0 | hold_clk_high | 1 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M1 | hold_clk_high | 1 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M2 | hold_clk_high | 1 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M3 | hold_clk_high | 1 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S0 | hold_clk_low | 1 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S1 | hold_clk_low | 1 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S2 | hold_clk_low | 1 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S3 | hold_clk_low | 1 | -40 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M0 | hold_clk_high | 0 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M1 | hold_clk_high | 0 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M2 | hold_clk_high | 0 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M3 | hold_clk_high | 0 | 27 | typ_1p20V_25C | 200 fC | 9.735 | 5.540 | 5 |
| S0 | hold_clk_low | 0 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S1 | hold_clk_low | 0 | 27 | typ_1p20V_25C | 600 fC | 9.735 | 5.540 | 40 |
| S2 | hold_clk_low | 0 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S3 | hold_clk_low | 0 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M0 | hold_clk_high | 1 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M1 | hold_clk_high | 1 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M2 | hold_clk_high | 1 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| M3 | hold_clk_high | 1 | 27 | typ_1p20V_25C | 700 fC | 9.735 | 5.540 | 25 |
| S0 | hold_clk_low | 1 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S1 | hold_clk_low | 1 | 27 | typ_1p20V_25C | 300 fC | 9.735 | 5.540 | 15 |
| S2 | hold_clk_low | 1 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |
| S3 | hold_clk_low | 1 | 27 | typ_1p20V_25C | none up to 1000 fC | 9.735 | 5.540 | 0 |

## Kit reference

| cell | kind | node | run | critical charge |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbpq_1 | storage holding | net6 | hold_clk_high_bit0 | 17 fC |
| sg13g2_dfrbpq_1 | storage holding | net4 | hold_clk_high_bit0 | 104 fC |
| sg13g2_dfrbpq_1 | storage holding | net5 | hold_clk_low_bit0 | 28.4 fC |
| sg13g2_dfrbpq_1 | storage holding | net2 | hold_clk_low_bit0 | 26.4 fC |
| sg13g2_dfrbpq_1 | storage holding | net6 | hold_clk_high_bit1 | 19.5 fC |
| sg13g2_dfrbpq_1 | storage holding | net4 | hold_clk_high_bit1 | 74.9 fC |
| sg13g2_dfrbpq_1 | storage holding | net5 | hold_clk_low_bit1 | 17.8 fC |
| sg13g2_dfrbpq_1 | storage holding | net2 | hold_clk_low_bit1 | none up to 1000 fC |
| sg13g2_dfrbpq_1 | master, CLK falling | net6 | clk_fall_100ps_bit0 | 3 fC |

kit_reference_misses = 0 at typ_1p20V_25C, 25 C, in 215 s.
