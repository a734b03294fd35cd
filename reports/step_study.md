# Step study of clkinv_8

## 1. Method

Each point is two transients, a rising and a falling input edge, each from its own DC operating point. Each input is written as a PWL source whose ramp is split into 20 segments, so that the breakpoints resolve the ramp whatever the step. The window after the edge is 0.05 ns, the ramp, two delays and 4 longer output edges of the point simulated before it at the same load, and the maximum step is that point's shorter output edge over the step divisor. The pilot at the smallest slew guesses its edge from the load and runs again with a finer step when its own edge is shorter. The output must end within 0.1% of VDD of its rail, or the window doubles. Points are changed with alter and no reset.

The reference uses the same deck at divisor 160, with the step also held under the ramp over the divisor and `.option reltol=0.0001`. The points of clkinv_8 studied are the four corners of every table, the middle point, and the middle load at the smallest and the largest slew, at the corners tt_025C_1v80 tt_125C_1v80_10y_dp50. The divisor chosen is the one of fewest time points whose every delay and transition lies within 0.2% of the reference.

## 2. Candidates

The table below gives each divisor's largest difference from the reference and the time points that ngspice computed over every run of every point studied.

| Deck | Largest difference | At | Time points | Share of the reference's |
|---|---|---|---|---|
| reference |  |  | 691578 | 100.0% |
| divisor 10 | 0.274% | tt_025C_1v80 A-Y fall_transition at 0.01 ns, 0.0005 pF | 32424 | 4.7% |
| divisor 20 | 0.131% | tt_025C_1v80 A-Y cell_fall at 1.5 ns, 0.0005 pF | 60954 | 8.8% |
| divisor 40 | 0.056% | tt_025C_1v80 A-Y cell_fall at 1.5 ns, 0.0005 pF | 118680 | 17.2% |

The divisor chosen is 20. library.toml holds it as step_divisor.

## 3. Values

The values below are in ps, made by `keld study step`.

| Corner | Arc | Slew (ns) | Load (pF) | Table | reference | divisor 10 | divisor 20 | divisor 40 |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | A-Y | 0.01 | 0.0005 | cell_rise | 11.0726 | 11.074 | 11.0729 | 11.0725 |
| tt_025C_1v80 | A-Y | 0.01 | 0.0005 | cell_fall | 11.623 | 11.6245 | 11.6254 | 11.6249 |
| tt_025C_1v80 | A-Y | 0.01 | 0.0005 | rise_transition | 4.96373 | 4.96404 | 4.96463 | 4.96368 |
| tt_025C_1v80 | A-Y | 0.01 | 0.0005 | fall_transition | 4.32051 | 4.33236 | 4.32339 | 4.32099 |
| tt_025C_1v80 | A-Y | 0.01 | 1.38154 | cell_rise | 860.222 | 860.91 | 860.365 | 860.196 |
| tt_025C_1v80 | A-Y | 0.01 | 1.38154 | cell_fall | 900.693 | 900.972 | 900.723 | 900.706 |
| tt_025C_1v80 | A-Y | 0.01 | 1.38154 | rise_transition | 1212.09 | 1213.96 | 1212.5 | 1212.09 |
| tt_025C_1v80 | A-Y | 0.01 | 1.38154 | fall_transition | 1172.19 | 1173.84 | 1172.33 | 1172.14 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0005 | cell_rise | 153.883 | 153.88 | 153.881 | 153.882 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0005 | cell_fall | -23.2415 | -23.1984 | -23.2111 | -23.2285 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0005 | rise_transition | 113.477 | 113.424 | 113.453 | 113.467 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0005 | fall_transition | 103.767 | 103.735 | 103.728 | 103.75 |
| tt_025C_1v80 | A-Y | 1.5 | 1.38154 | cell_rise | 1558.63 | 1558.87 | 1558.58 | 1558.59 |
| tt_025C_1v80 | A-Y | 1.5 | 1.38154 | cell_fall | 1469.02 | 1468.9 | 1468.9 | 1468.97 |
| tt_025C_1v80 | A-Y | 1.5 | 1.38154 | rise_transition | 1244.34 | 1246.7 | 1245.1 | 1244.54 |
| tt_025C_1v80 | A-Y | 1.5 | 1.38154 | fall_transition | 1229.8 | 1231.15 | 1230.36 | 1230.06 |
| tt_025C_1v80 | A-Y | 0.122474 | 0.0262825 | cell_rise | 75.1167 | 75.1096 | 75.1137 | 75.1161 |
| tt_025C_1v80 | A-Y | 0.122474 | 0.0262825 | cell_fall | 63.8954 | 63.8852 | 63.8923 | 63.8949 |
| tt_025C_1v80 | A-Y | 0.122474 | 0.0262825 | rise_transition | 44.0474 | 44.0725 | 44.0647 | 44.052 |
| tt_025C_1v80 | A-Y | 0.122474 | 0.0262825 | fall_transition | 43.6665 | 43.6853 | 43.6788 | 43.67 |
| tt_025C_1v80 | A-Y | 0.01 | 0.0262825 | cell_rise | 28.5114 | 28.5252 | 28.5109 | 28.5098 |
| tt_025C_1v80 | A-Y | 0.01 | 0.0262825 | cell_fall | 30.501 | 30.5044 | 30.5012 | 30.5001 |
| tt_025C_1v80 | A-Y | 0.01 | 0.0262825 | rise_transition | 27.5363 | 27.5955 | 27.5386 | 27.5387 |
| tt_025C_1v80 | A-Y | 0.01 | 0.0262825 | fall_transition | 26.1078 | 26.1765 | 26.1177 | 26.11 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0262825 | cell_rise | 300.395 | 300.396 | 300.397 | 300.395 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0262825 | cell_fall | 119.61 | 119.61 | 119.612 | 119.624 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0262825 | rise_transition | 206.614 | 206.621 | 206.612 | 206.602 |
| tt_025C_1v80 | A-Y | 1.5 | 0.0262825 | fall_transition | 199.056 | 199.067 | 199.058 | 199.053 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0005 | cell_rise | 10.4969 | 10.4996 | 10.4976 | 10.497 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0005 | cell_fall | 12.7882 | 12.7911 | 12.7897 | 12.7909 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0005 | rise_transition | 5.10516 | 5.11254 | 5.1058 | 5.10503 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0005 | fall_transition | 4.98668 | 4.99122 | 4.99005 | 4.98747 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 1.38154 | cell_rise | 806.779 | 806.992 | 806.854 | 806.751 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 1.38154 | cell_fall | 1014.94 | 1015.16 | 1014.95 | 1014.93 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 1.38154 | rise_transition | 1153.99 | 1155.95 | 1154.53 | 1154.01 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 1.38154 | fall_transition | 1344.5 | 1346.08 | 1344.76 | 1344.22 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0005 | cell_rise | 76.4871 | 76.4803 | 76.4838 | 76.4857 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0005 | cell_fall | 17.4835 | 17.5066 | 17.4997 | 17.4917 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0005 | rise_transition | 119.739 | 119.69 | 119.711 | 119.727 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0005 | fall_transition | 115.184 | 115.192 | 115.16 | 115.167 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 1.38154 | cell_rise | 1432.88 | 1433.2 | 1432.9 | 1432.87 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 1.38154 | cell_fall | 1546.14 | 1546.06 | 1546.06 | 1546.11 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 1.38154 | rise_transition | 1217.51 | 1218.77 | 1217.87 | 1217.71 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 1.38154 | fall_transition | 1394.4 | 1396.89 | 1395.01 | 1394.48 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.122474 | 0.0262825 | cell_rise | 64.9737 | 64.9672 | 64.971 | 64.9733 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.122474 | 0.0262825 | cell_fall | 65.4785 | 65.4721 | 65.4759 | 65.4785 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.122474 | 0.0262825 | rise_transition | 46.8188 | 46.8777 | 46.8389 | 46.8232 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.122474 | 0.0262825 | fall_transition | 47.3543 | 47.4129 | 47.3715 | 47.3577 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0262825 | cell_rise | 26.8953 | 26.9105 | 26.897 | 26.8939 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0262825 | cell_fall | 34.2299 | 34.2368 | 34.2299 | 34.2292 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0262825 | rise_transition | 26.5851 | 26.6343 | 26.5977 | 26.5859 |
| tt_125C_1v80_10y_dp50 | A-Y | 0.01 | 0.0262825 | fall_transition | 29.9745 | 30.0342 | 29.9906 | 29.976 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0262825 | cell_rise | 195.922 | 195.919 | 195.916 | 195.923 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0262825 | cell_fall | 137.479 | 137.472 | 137.493 | 137.489 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0262825 | rise_transition | 201.911 | 201.936 | 201.896 | 201.894 |
| tt_125C_1v80_10y_dp50 | A-Y | 1.5 | 0.0262825 | fall_transition | 201.445 | 201.47 | 201.466 | 201.451 |
