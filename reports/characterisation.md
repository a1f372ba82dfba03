# Characterisation

Written by `make reports` from the build of commit 0ef4b67 plus uncommitted changes. The characteriser ran 32 ngspice processes on 8 workers in 11.74 s of wall time.

## Runs

| cell | corner | ngspice processes | wall time, s | summed process time, s |
| --- | --- | --- | --- | --- |
| ifg_buf_4 | slow_1p08V_125C | 8 | 10.63 | 30.93 |
| ifg_buf_4 | typ_1p20V_25C | 8 | 5.69 | 30.87 |
| ifg_inv_2 | slow_1p08V_125C | 8 | 3.53 | 10.37 |
| ifg_inv_2 | typ_1p20V_25C | 8 | 4.08 | 9.35 |

The wall time of a cell and corner runs from its first process's start to its last one's end, while the pool also ran other cells.

## Beside the kit at typ_1p20V_25C

ifg_buf_4 beside sg13g2_buf_4, at an input slew of 96.6 ps and a load of 93.6 fF:

| figure | ifg_buf_4 | sg13g2_buf_4 | ratio |
| --- | --- | --- | --- |
| delay, output rising, ps | 154.8 | 189.4 | 0.82 |
| delay, output falling, ps | 137.8 | 165.1 | 0.83 |
| slew, output rising, ps | 127.6 | 107.5 | 1.19 |
| slew, output falling, ps | 69.72 | 84.34 | 0.83 |
| input capacitance, fF | 6.488 | 3.702 | 1.75 |
| leakage, mean of the states, pW | 332.5 | 337.4 | 0.99 |
| area, um2 | 21.17 | 14.52 | 1.46 |

ifg_inv_2 beside sg13g2_inv_2, at an input slew of 96.6 ps and a load of 46.8 fF:

| figure | ifg_inv_2 | sg13g2_inv_2 | ratio |
| --- | --- | --- | --- |
| delay, output rising, ps | 135 | 126.7 | 1.07 |
| delay, output falling, ps | 94.66 | 117.2 | 0.81 |
| slew, output rising, ps | 128.7 | 109.3 | 1.18 |
| slew, output falling, ps | 67.64 | 88.32 | 0.77 |
| input capacitance, fF | 6.009 | 5.675 | 1.06 |
| leakage, mean of the states, pW | 110.8 | 126 | 0.88 |
| area, um2 | 12.1 | 7.258 | 1.67 |

## Beside the kit at slow_1p08V_125C

ifg_buf_4 beside sg13g2_buf_4, at an input slew of 96.6 ps and a load of 93.6 fF:

| figure | ifg_buf_4 | sg13g2_buf_4 | ratio |
| --- | --- | --- | --- |
| delay, output rising, ps | 226.7 | 272.8 | 0.83 |
| delay, output falling, ps | 198.3 | 237.8 | 0.83 |
| slew, output rising, ps | 198.3 | 165.4 | 1.20 |
| slew, output falling, ps | 113.1 | 136.4 | 0.83 |
| input capacitance, fF | 6.269 | 3.464 | 1.81 |
| leakage, mean of the states, pW | 1672 | 1653 | 1.01 |
| area, um2 | 21.17 | 14.52 | 1.46 |

ifg_inv_2 beside sg13g2_inv_2, at an input slew of 96.6 ps and a load of 46.8 fF:

| figure | ifg_inv_2 | sg13g2_inv_2 | ratio |
| --- | --- | --- | --- |
| delay, output rising, ps | 191.3 | 171 | 1.12 |
| delay, output falling, ps | 129.1 | 161.1 | 0.80 |
| slew, output rising, ps | 200.1 | 157.6 | 1.27 |
| slew, output falling, ps | 106 | 130.4 | 0.81 |
| input capacitance, fF | 5.79 | 5.343 | 1.08 |
| leakage, mean of the states, pW | 557.5 | 612.9 | 0.91 |
| area, um2 | 12.1 | 7.258 | 1.67 |

The kit's figures are read from its Liberty, whose own tables missed sign-off's ngspice by up to 12% in a probe on this machine, so they are a comparison and not a reference.
