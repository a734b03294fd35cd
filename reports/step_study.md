# Step study of clkinv_8

## 1. Method

Each transient's maximum step is the shorter of the input ramp and the output transition, divided by the step divisor. The output transition is the shorter output edge of the point that the deck simulated just before at the same load and the next smaller slew, or of the pilot at the smallest slew, which runs first and again with a finer step when its own edge is shorter than its ramp. The four corners of every table of clkinv_8 were simulated with the divisors 5 10 20 40 80, with the middle slew at the smallest load as a fifth point, at the corners tt_025C_1v80 tt_125C_1v80_10y_dp50. The divisor chosen is the smallest one whose next halving of the step moves no delay or transition by 0.2% or more.

## 2. Largest move

The table below gives, for each divisor, the largest relative move of any delay or transition when the step is halved.

| Divisor | Halved to | Largest move |
|---|---|---|
| 5 | 10 | 1.055% |
| 10 | 20 | 0.303% |
| 20 | 40 | 0.095% |
| 40 | 80 | 0.050% |

The divisor chosen is 20. library.toml holds it as step_divisor.

## 3. Values

The values below are in ps, one column per divisor, made by `keld study step`.

| Corner | Arc | Slew (ns) | Load (pF) | Table | 5 | 10 | 20 | 40 | 80 |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | A-Y | 0.01 | 0.0005 | cell_rise | 11.0872 | 11.075 | 11.0729 | 11.0726 | 11.0722 |
| tt_025C_1v80 | A-Y | 0.01 | 0.0005 | cell_fall | 11.6218 | 11.6233 | 11.6255 | 11.6252 | 11.6247 |
| tt_025C_1v80 | A-Y | 0.01 | 0.0005 | rise_transition | 4.99291 | 4.96452 | 4.96515 | 4.96362 | 4.96379 |
| tt_025C_1v80 | A-Y | 0.01 | 0.0005 | fall_transition | 4.37776 | 4.33207 | 4.32358 | 4.32105 | 4.32053 |
| tt_025C_1v80 | A-Y | 0.01 | 1.38154 | cell_rise | 860.09 | 860.188 | 860.213 | 860.22 | 860.221 |
| tt_025C_1v80 | A-Y | 0.01 | 1.38154 | cell_fall | 900.59 | 900.669 | 900.687 | 900.691 | 900.693 |
| tt_025C_1v80 | A-Y | 0.01 | 1.38154 | rise_transition | 1212.09 | 1212.09 | 1212.09 | 1212.09 | 1212.09 |
| tt_025C_1v80 | A-Y | 0.01 | 1.38154 | fall_transition | 1172.19 | 1172.19 | 1172.19 | 1172.19 | 1172.19 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0005 | cell_rise | 153.884 | 153.893 | 153.877 | 153.879 | 153.881 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0005 | cell_fall | -23.244 | -23.2247 | -23.1788 | -23.1987 | -23.2102 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0005 | rise_transition | 113.511 | 113.455 | 113.363 | 113.423 | 113.452 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0005 | fall_transition | 103.788 | 103.73 | 103.766 | 103.737 | 103.727 |
| tt_025C_1v80 | A-Y | 1.5 | 1.38154 | cell_rise | 1557.03 | 1558.28 | 1558.59 | 1558.61 | 1558.64 |
| tt_025C_1v80 | A-Y | 1.5 | 1.38154 | cell_fall | 1467.33 | 1468.72 | 1468.93 | 1468.99 | 1469.02 |
| tt_025C_1v80 | A-Y | 1.5 | 1.38154 | rise_transition | 1256.22 | 1247.59 | 1245.4 | 1244.59 | 1244.37 |
| tt_025C_1v80 | A-Y | 1.5 | 1.38154 | fall_transition | 1244.88 | 1234.43 | 1230.7 | 1230.1 | 1229.84 |
| tt_025C_1v80 | A-Y | 0.122474 | 0.0005 | cell_rise | 37.0163 | 37.0177 | 37.0183 | 37.0183 | 37.0182 |
| tt_025C_1v80 | A-Y | 0.122474 | 0.0005 | cell_fall | 24.597 | 24.5984 | 24.6022 | 24.6105 | 24.6083 |
| tt_025C_1v80 | A-Y | 0.122474 | 0.0005 | rise_transition | 20.8278 | 20.8123 | 20.8088 | 20.8082 | 20.8081 |
| tt_025C_1v80 | A-Y | 0.122474 | 0.0005 | fall_transition | 17.6631 | 17.6575 | 17.6526 | 17.6543 | 17.6546 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0005 | cell_rise | 10.5207 | 10.5008 | 10.4976 | 10.497 | 10.4967 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0005 | cell_fall | 12.7922 | 12.7901 | 12.7886 | 12.7912 | 12.7907 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0005 | rise_transition | 5.13124 | 5.11307 | 5.10621 | 5.10529 | 5.10522 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0005 | fall_transition | 5.04556 | 4.99784 | 4.98987 | 4.98738 | 4.98683 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 1.38154 | cell_rise | 806.659 | 806.749 | 806.771 | 806.777 | 806.779 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 1.38154 | cell_fall | 1014.84 | 1014.92 | 1014.94 | 1014.94 | 1014.94 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 1.38154 | rise_transition | 1153.99 | 1153.99 | 1153.99 | 1153.99 | 1153.99 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 1.38154 | fall_transition | 1344.5 | 1344.5 | 1344.5 | 1344.5 | 1344.5 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0005 | cell_rise | 76.4876 | 76.4515 | 76.4729 | 76.481 | 76.4842 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0005 | cell_fall | 17.4811 | 17.5542 | 17.5216 | 17.505 | 17.5006 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0005 | rise_transition | 119.793 | 119.696 | 119.671 | 119.692 | 119.714 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0005 | fall_transition | 115.204 | 115.244 | 115.212 | 115.188 | 115.149 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 1.38154 | cell_rise | 1431.7 | 1432.71 | 1432.94 | 1432.89 | 1432.89 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 1.38154 | cell_fall | 1544.86 | 1545.77 | 1546.1 | 1546.13 | 1546.14 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 1.38154 | rise_transition | 1232.96 | 1220.79 | 1218.33 | 1217.74 | 1217.57 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 1.38154 | fall_transition | 1405.95 | 1398.51 | 1395.42 | 1394.57 | 1394.45 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.122474 | 0.0005 | cell_rise | 26.7119 | 26.7124 | 26.713 | 26.7142 | 26.717 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.122474 | 0.0005 | cell_fall | 25.2102 | 25.2128 | 25.2136 | 25.2178 | 25.2257 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.122474 | 0.0005 | rise_transition | 21.1566 | 21.1464 | 21.1424 | 21.1398 | 21.1354 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.122474 | 0.0005 | fall_transition | 18.0341 | 18.021 | 18.0158 | 18.0124 | 18.0143 |
