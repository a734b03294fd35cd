# KELD derates

The derates below come from KELD's own derate decks, which run each cell's arcs and side states at the reference point (the middle entry of the arc's kit index in slew and in load) with every PMOS gate offset set by `alter` to the shift of each scenario. The scenario of an aged corner is every input at one data probability for its lifetime, stressed at 125 C. The parameter file is params/nbti_assumed.toml (SHA-256 6c2f2940e231464991e0e8abcf03f52d3e450d3256a902a0c22f18cd38e02f42). Kv, ξ1, ξ2, C and te are assumed, not taken from the paper.

## 1. Scalar derates

Each arc class (cell, timing type and output edge) gets the largest aged-over-fresh delay ratio of its arcs and side states at the reference point, against the fresh twin at the same temperature. A class whose fresh delay there is under 20 ps, and every three_state_disable class, gets its shift of greatest magnitude instead. The spread is the least and greatest ratio of the written Liberty tables over the entries whose fresh delay is at least 20 ps. The first-order shift is the relation of the Johnson counter paper, section III.B, Δtpd = α·ΔVth/(VGS − Vth0)·tpd0, with α and Vth0 fitted to an ngspice DC sweep of the cell's widest pfet_01v8_hvt at the corner's temperature, VGS = 1.8 V, tpd0 the class's fresh delay and ΔVth the largest shift of the cell's PMOS. It gates nothing and is printed for reference.

| Cell | Corner | Class | Reference point | Derate | Arc and state | Spread | Measured shift (ps) | First-order shift (ps) | ΔVth (mV) | α, Vth0 (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | tt_025C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0262825 pF | 0.9989 | A-Y - | 199 entries, 0.453 to 1.000 | -0.07 | 4.32 | 39.98 | 1.711, 0.787 |
| clkinv_8 | tt_025C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0262825 pF | 1.0607 | A-Y - | 105 entries, 1.042 to 1.226 | 4.56 | 5.07 | 39.98 | 1.711, 0.787 |
| nor4_4 | tt_025C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.00750399 pF | 0.9965 | D-Y A=0,B=0,C=0 | 599 entries, 0.739 to 0.999 | -0.16 | 3.01 | 39.98 | 1.711, 0.787 |
| nor4_4 | tt_025C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.00750399 pF | 1.0660 | D-Y A=0,B=0,C=0 | 196 entries, 1.052 to 1.134 | 9.48 | 9.71 | 39.98 | 1.711, 0.787 |
| a2bb2o_2 | tt_025C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0122536 pF | 1.0480 | B1-X A1_N=0,A2_N=1,B2=1 | 196 entries, 1.006 to 1.094 | 13.13 | 19.71 | 42.66 | 1.711, 0.787 |
| a2bb2o_2 | tt_025C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0122536 pF | 1.0441 | A1_N-X A2_N=0,B1=0,B2=0 | 258 entries, 0.995 to 1.098 | 10.60 | 17.33 | 42.66 | 1.711, 0.787 |
| mux2i_1 | tt_025C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0058598 pF | 1.0270 | S-Y A0=1,A1=0 | 426 entries, 0.784 to 1.103 | 3.85 | 9.64 | 39.98 | 1.711, 0.787 |
| mux2i_1 | tt_025C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0058598 pF | 1.0621 | S-Y A0=0,A1=1 | 203 entries, 0.977 to 1.125 | 12.20 | 13.28 | 39.98 | 1.711, 0.787 |
| fa_1 | tt_025C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.00884774 pF | 1.0515 | A-SUM B=0,CIN=1 | 603 entries, 0.990 to 1.074 | 22.63 | 29.69 | 39.98 | 1.711, 0.787 |
| fa_1 | tt_025C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.00884774 pF | 1.0517 | B-SUM A=0,CIN=0 | 441 entries, 1.006 to 1.088 | 21.03 | 27.49 | 39.98 | 1.711, 0.787 |
| ebufn_2 | tt_025C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0106732 pF | 1.0375 | A-Z TE_B=0 | 72 entries, 1.004 to 1.067 | 5.87 | 10.59 | 39.98 | 1.711, 0.787 |
| ebufn_2 | tt_025C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0106732 pF | 1.0311 | A-Z TE_B=0 | 49 entries, 1.009 to 1.094 | 5.11 | 11.10 | 39.98 | 1.711, 0.787 |
| ebufn_2 | tt_025C_1v80_10y_dp50 | three_state_enable fall | 0.122474 ns, 0.0106732 pF | 1.0355 | TE_B-Z A=0 | 49 entries, 1.006 to 1.115 | 4.56 | 8.66 | 39.98 | 1.711, 0.787 |
| ebufn_2 | tt_025C_1v80_10y_dp50 | three_state_enable rise | 0.122474 ns, 0.0106732 pF | 1.0591 | TE_B-Z A=1 | 88 entries, 1.061 to 1.310 | 8.13 | 9.30 | 39.98 | 1.711, 0.787 |
| ebufn_2 | tt_025C_1v80_10y_dp50 | three_state_disable rise | 0.122474 ns, 0.0106732 pF | shift -0.05 ps | TE_B-Z A=0 | 103 entries, 0.654 to 1.004 | -0.05 | not applied (no ratio) | 39.98 | 1.711, 0.787 |
| ebufn_2 | tt_025C_1v80_10y_dp50 | three_state_disable fall | 0.122474 ns, 0.0106732 pF | shift -1.57 ps | TE_B-Z A=1 | 57 entries, 0.900 to 1.050 | -1.57 | not applied (no ratio) | 39.98 | 1.711, 0.787 |
| clkinv_8 | tt_085C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0262825 pF | 0.9970 | A-Y - | 160 entries, 0.032 to 1.000 | -0.20 | 3.75 | 39.98 | 1.565, 0.716 |
| clkinv_8 | tt_085C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0262825 pF | 1.0668 | A-Y - | 116 entries, 1.040 to 1.356 | 4.43 | 3.82 | 39.98 | 1.565, 0.716 |
| nor4_4 | tt_085C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.00750399 pF | 0.9945 | D-Y A=0,B=0,C=0 | 582 entries, 0.629 to 0.999 | -0.25 | 2.62 | 39.98 | 1.565, 0.716 |
| nor4_4 | tt_085C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.00750399 pF | 1.0616 | C-Y A=0,B=0,D=0 | 196 entries, 1.047 to 1.142 | 10.76 | 10.07 | 39.98 | 1.565, 0.716 |
| a2bb2o_2 | tt_085C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0122536 pF | 1.0441 | B1-X A1_N=0,A2_N=1,B2=1 | 196 entries, 0.987 to 1.092 | 11.53 | 16.09 | 42.66 | 1.565, 0.716 |
| a2bb2o_2 | tt_085C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0122536 pF | 1.0416 | A1_N-X A2_N=0,B1=0,B2=1 | 211 entries, 0.975 to 1.088 | 9.78 | 14.48 | 42.66 | 1.565, 0.716 |
| mux2i_1 | tt_085C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0058598 pF | 1.0264 | S-Y A0=1,A1=0 | 417 entries, 0.786 to 1.101 | 3.74 | 8.19 | 39.98 | 1.565, 0.716 |
| mux2i_1 | tt_085C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0058598 pF | 1.0589 | S-Y A0=0,A1=1 | 196 entries, 0.937 to 1.121 | 10.60 | 10.38 | 39.98 | 1.565, 0.716 |
| fa_1 | tt_085C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.00884774 pF | 1.0468 | A-SUM B=0,CIN=1 | 611 entries, 0.970 to 1.071 | 19.76 | 24.34 | 39.98 | 1.565, 0.716 |
| fa_1 | tt_085C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.00884774 pF | 1.0466 | B-SUM A=0,CIN=0 | 441 entries, 0.997 to 1.082 | 18.48 | 22.87 | 39.98 | 1.565, 0.716 |
| ebufn_2 | tt_085C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0106732 pF | 1.0316 | A-Z TE_B=0 | 80 entries, 0.969 to 1.059 | 4.74 | 8.64 | 39.98 | 1.565, 0.716 |
| ebufn_2 | tt_085C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0106732 pF | 1.0288 | A-Z TE_B=0 | 49 entries, 1.007 to 1.092 | 4.60 | 9.22 | 39.98 | 1.565, 0.716 |
| ebufn_2 | tt_085C_1v80_10y_dp50 | three_state_enable fall | 0.122474 ns, 0.0106732 pF | 1.0354 | TE_B-Z A=0 | 49 entries, 1.005 to 1.114 | 4.36 | 7.11 | 39.98 | 1.565, 0.716 |
| ebufn_2 | tt_085C_1v80_10y_dp50 | three_state_enable rise | 0.122474 ns, 0.0106732 pF | 1.0578 | TE_B-Z A=1 | 108 entries, 1.057 to 3.527 | 7.19 | 7.18 | 39.98 | 1.565, 0.716 |
| ebufn_2 | tt_085C_1v80_10y_dp50 | three_state_disable rise | 0.122474 ns, 0.0106732 pF | shift -0.16 ps | TE_B-Z A=0 | 103 entries, 0.504 to 1.005 | -0.16 | not applied (no ratio) | 39.98 | 1.565, 0.716 |
| ebufn_2 | tt_085C_1v80_10y_dp50 | three_state_disable fall | 0.122474 ns, 0.0106732 pF | shift -2.18 ps | TE_B-Z A=1 | 66 entries, 0.643 to 1.038 | -2.18 | not applied (no ratio) | 39.98 | 1.565, 0.716 |
| clkinv_8 | tt_125C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0262825 pF | 0.9953 | A-Y - | 150 entries, 0.428 to 1.000 | -0.31 | 3.49 | 39.98 | 1.502, 0.667 |
| clkinv_8 | tt_125C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0262825 pF | 1.0711 | A-Y - | 137 entries, 1.042 to 1.646 | 4.31 | 3.21 | 39.98 | 1.502, 0.667 |
| nor4_4 | tt_125C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.00750399 pF | 0.9932 | D-Y A=0,B=0,C=0 | 550 entries, 0.627 to 0.999 | -0.31 | 2.44 | 39.98 | 1.502, 0.667 |
| nor4_4 | tt_125C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.00750399 pF | 1.0612 | C-Y A=0,B=0,D=0 | 196 entries, 1.050 to 1.127 | 10.06 | 8.71 | 39.98 | 1.502, 0.667 |
| a2bb2o_2 | tt_125C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0122536 pF | 1.0423 | B1-X A1_N=0,A2_N=1,B2=1 | 196 entries, 0.978 to 1.090 | 10.74 | 14.37 | 42.66 | 1.502, 0.667 |
| a2bb2o_2 | tt_125C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0122536 pF | 1.0407 | A1_N-X A2_N=0,B1=0,B2=0 | 196 entries, 0.967 to 1.084 | 9.08 | 12.63 | 42.66 | 1.502, 0.667 |
| mux2i_1 | tt_125C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0058598 pF | 1.0257 | S-Y A0=1,A1=0 | 417 entries, 0.814 to 1.103 | 3.64 | 7.49 | 39.98 | 1.502, 0.667 |
| mux2i_1 | tt_125C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0058598 pF | 1.0579 | S-Y A0=0,A1=1 | 196 entries, 0.928 to 1.124 | 9.84 | 9.01 | 39.98 | 1.502, 0.667 |
| fa_1 | tt_125C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.00884774 pF | 1.0443 | A-SUM B=0,CIN=1 | 595 entries, 0.960 to 1.067 | 18.20 | 21.75 | 39.98 | 1.502, 0.667 |
| fa_1 | tt_125C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.00884774 pF | 1.0438 | B-SUM A=0,CIN=0 | 441 entries, 0.990 to 1.073 | 16.98 | 20.53 | 39.98 | 1.502, 0.667 |
| ebufn_2 | tt_125C_1v80_10y_dp50 | combinational rise | 0.122474 ns, 0.0106732 pF | 1.0284 | A-Z TE_B=0 | 72 entries, 0.950 to 1.055 | 4.15 | 7.75 | 39.98 | 1.502, 0.667 |
| ebufn_2 | tt_125C_1v80_10y_dp50 | combinational fall | 0.122474 ns, 0.0106732 pF | 1.0275 | A-Z TE_B=0 | 49 entries, 1.006 to 1.090 | 4.33 | 8.34 | 39.98 | 1.502, 0.667 |
| ebufn_2 | tt_125C_1v80_10y_dp50 | three_state_enable fall | 0.122474 ns, 0.0106732 pF | 1.0350 | TE_B-Z A=0 | 49 entries, 1.004 to 1.117 | 4.20 | 6.36 | 39.98 | 1.502, 0.667 |
| ebufn_2 | tt_125C_1v80_10y_dp50 | three_state_enable rise | 0.122474 ns, 0.0106732 pF | 1.0585 | TE_B-Z A=1 | 152 entries, 1.054 to 2.445 | 6.80 | 6.16 | 39.98 | 1.502, 0.667 |
| ebufn_2 | tt_125C_1v80_10y_dp50 | three_state_disable rise | 0.122474 ns, 0.0106732 pF | shift -0.26 ps | TE_B-Z A=0 | 96 entries, 0.377 to 1.004 | -0.26 | not applied (no ratio) | 39.98 | 1.502, 0.667 |
| ebufn_2 | tt_125C_1v80_10y_dp50 | three_state_disable fall | 0.122474 ns, 0.0106732 pF | shift -2.34 ps | TE_B-Z A=1 | 71 entries, 0.358 to 1.035 | -2.34 | not applied (no ratio) | 39.98 | 1.502, 0.667 |

## 2. Derate tables at 125 C

Each table gives, per lifetime and data probability (every input at that DP), the largest reference-point ratio of the cell's ratio classes as rise / fall. It is read between entries by `keld derate` with weights in years^n and in DP^n below DP 0.5, (1 − DP)^n above it (n = 0.16).

### 2.1 clkinv_8

The table below is read from build/derates/tt_125C_1v80/sky130_fd_sc_hd__clkinv_8.tsv.

| Years | DP 0 | DP 0.01 | DP 0.05 | DP 0.1 | DP 0.25 | DP 0.5 | DP 0.75 | DP 0.9 | DP 0.95 | DP 0.99 | DP 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0550 / 0.9962 | 1.0549 / 0.9963 | 1.0545 / 0.9963 | 1.0541 / 0.9963 | 1.0525 / 0.9964 | 1.0492 / 0.9966 | 1.0440 / 0.9969 | 1.0380 / 0.9973 | 1.0340 / 0.9976 | 1.0263 / 0.9981 | 0.9999 / 0.9999 |
| 2 | 1.0614 / 0.9959 | 1.0613 / 0.9959 | 1.0609 / 0.9959 | 1.0604 / 0.9959 | 1.0586 / 0.9960 | 1.0549 / 0.9963 | 1.0491 / 0.9966 | 1.0424 / 0.9970 | 1.0380 / 0.9973 | 1.0293 / 0.9979 | 0.9999 / 0.9999 |
| 3 | 1.0655 / 0.9956 | 1.0654 / 0.9956 | 1.0650 / 0.9956 | 1.0644 / 0.9957 | 1.0626 / 0.9958 | 1.0586 / 0.9960 | 1.0524 / 0.9964 | 1.0452 / 0.9969 | 1.0405 / 0.9972 | 1.0313 / 0.9978 | 0.9999 / 0.9999 |
| 5 | 1.0711 / 0.9953 | 1.0710 / 0.9953 | 1.0705 / 0.9953 | 1.0699 / 0.9953 | 1.0679 / 0.9955 | 1.0636 / 0.9957 | 1.0568 / 0.9961 | 1.0490 / 0.9966 | 1.0439 / 0.9969 | 1.0339 / 0.9976 | 0.9999 / 0.9999 |
| 7 | 1.0750 / 0.9950 | 1.0749 / 0.9951 | 1.0744 / 0.9951 | 1.0738 / 0.9951 | 1.0716 / 0.9952 | 1.0671 / 0.9955 | 1.0600 / 0.9959 | 1.0518 / 0.9964 | 1.0463 / 0.9968 | 1.0358 / 0.9975 | 0.9999 / 0.9999 |
| 10 | 1.0794 / 0.9948 | 1.0793 / 0.9948 | 1.0788 / 0.9948 | 1.0781 / 0.9949 | 1.0758 / 0.9950 | 1.0711 / 0.9953 | 1.0635 / 0.9957 | 1.0548 / 0.9963 | 1.0490 / 0.9966 | 1.0379 / 0.9973 | 0.9999 / 0.9999 |
| 15 | 1.0847 / 0.9945 | 1.0846 / 0.9945 | 1.0840 / 0.9945 | 1.0833 / 0.9946 | 1.0809 / 0.9947 | 1.0758 / 0.9950 | 1.0678 / 0.9955 | 1.0585 / 0.9960 | 1.0523 / 0.9964 | 1.0404 / 0.9972 | 0.9999 / 0.9999 |

### 2.2 nor4_4

The table below is read from build/derates/tt_125C_1v80/sky130_fd_sc_hd__nor4_4.tsv.

| Years | DP 0 | DP 0.01 | DP 0.05 | DP 0.1 | DP 0.25 | DP 0.5 | DP 0.75 | DP 0.9 | DP 0.95 | DP 0.99 | DP 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0471 / 0.9947 | 1.0470 / 0.9947 | 1.0467 / 0.9947 | 1.0463 / 0.9947 | 1.0449 / 0.9949 | 1.0420 / 0.9952 | 1.0375 / 0.9957 | 1.0323 / 0.9963 | 1.0288 / 0.9966 | 1.0222 / 0.9974 | 1.0000 / 1.0000 |
| 2 | 1.0527 / 0.9941 | 1.0526 / 0.9941 | 1.0523 / 0.9941 | 1.0518 / 0.9942 | 1.0503 / 0.9943 | 1.0470 / 0.9947 | 1.0419 / 0.9952 | 1.0361 / 0.9958 | 1.0322 / 0.9963 | 1.0248 / 0.9971 | 1.0000 / 1.0000 |
| 3 | 1.0563 / 0.9937 | 1.0562 / 0.9937 | 1.0559 / 0.9937 | 1.0554 / 0.9938 | 1.0537 / 0.9940 | 1.0502 / 0.9943 | 1.0448 / 0.9949 | 1.0385 / 0.9956 | 1.0344 / 0.9960 | 1.0265 / 0.9969 | 1.0000 / 1.0000 |
| 5 | 1.0613 / 0.9932 | 1.0612 / 0.9932 | 1.0608 / 0.9932 | 1.0602 / 0.9933 | 1.0584 / 0.9935 | 1.0546 / 0.9939 | 1.0487 / 0.9945 | 1.0419 / 0.9952 | 1.0374 / 0.9957 | 1.0287 / 0.9967 | 1.0000 / 1.0000 |
| 7 | 1.0648 / 0.9928 | 1.0647 / 0.9928 | 1.0642 / 0.9929 | 1.0636 / 0.9929 | 1.0617 / 0.9931 | 1.0577 / 0.9936 | 1.0515 / 0.9942 | 1.0442 / 0.9950 | 1.0395 / 0.9955 | 1.0303 / 0.9965 | 1.0000 / 1.0000 |
| 10 | 1.0687 / 0.9924 | 1.0686 / 0.9925 | 1.0681 / 0.9925 | 1.0675 / 0.9926 | 1.0655 / 0.9928 | 1.0612 / 0.9932 | 1.0546 / 0.9939 | 1.0469 / 0.9947 | 1.0418 / 0.9952 | 1.0321 / 0.9963 | 1.0000 / 1.0000 |
| 15 | 1.0735 / 0.9920 | 1.0734 / 0.9920 | 1.0729 / 0.9920 | 1.0722 / 0.9921 | 1.0701 / 0.9923 | 1.0655 / 0.9928 | 1.0583 / 0.9935 | 1.0501 / 0.9943 | 1.0447 / 0.9949 | 1.0343 / 0.9960 | 1.0000 / 1.0000 |

### 2.3 a2bb2o_2

The table below is read from build/derates/tt_125C_1v80/sky130_fd_sc_hd__a2bb2o_2.tsv.

| Years | DP 0 | DP 0.01 | DP 0.05 | DP 0.1 | DP 0.25 | DP 0.5 | DP 0.75 | DP 0.9 | DP 0.95 | DP 0.99 | DP 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0331 / 1.0162 | 1.0323 / 1.0240 | 1.0318 / 1.0263 | 1.0313 / 1.0274 | 1.0299 / 1.0288 | 1.0280 / 1.0290 | 1.0263 / 1.0276 | 1.0243 / 1.0255 | 1.0229 / 1.0241 | 1.0199 / 1.0214 | 1.0140 / 1.0154 |
| 2 | 1.0370 / 1.0181 | 1.0361 / 1.0268 | 1.0355 / 1.0294 | 1.0350 / 1.0306 | 1.0335 / 1.0322 | 1.0313 / 1.0324 | 1.0294 / 1.0309 | 1.0272 / 1.0286 | 1.0256 / 1.0270 | 1.0223 / 1.0239 | 1.0157 / 1.0173 |
| 3 | 1.0396 / 1.0194 | 1.0385 / 1.0286 | 1.0379 / 1.0314 | 1.0373 / 1.0327 | 1.0357 / 1.0343 | 1.0334 / 1.0347 | 1.0314 / 1.0330 | 1.0290 / 1.0305 | 1.0273 / 1.0288 | 1.0238 / 1.0256 | 1.0168 / 1.0185 |
| 5 | 1.0430 / 1.0210 | 1.0419 / 1.0310 | 1.0412 / 1.0341 | 1.0406 / 1.0356 | 1.0388 / 1.0373 | 1.0363 / 1.0377 | 1.0341 / 1.0359 | 1.0316 / 1.0332 | 1.0297 / 1.0314 | 1.0258 / 1.0278 | 1.0183 / 1.0202 |
| 7 | 1.0455 / 1.0222 | 1.0443 / 1.0328 | 1.0436 / 1.0360 | 1.0429 / 1.0376 | 1.0410 / 1.0395 | 1.0384 / 1.0398 | 1.0360 / 1.0380 | 1.0334 / 1.0351 | 1.0314 / 1.0331 | 1.0273 / 1.0294 | 1.0193 / 1.0213 |
| 10 | 1.0482 / 1.0235 | 1.0470 / 1.0348 | 1.0462 / 1.0382 | 1.0455 / 1.0398 | 1.0435 / 1.0419 | 1.0407 / 1.0423 | 1.0382 / 1.0403 | 1.0354 / 1.0372 | 1.0333 / 1.0352 | 1.0289 / 1.0312 | 1.0205 / 1.0226 |
| 15 | 1.0515 / 1.0251 | 1.0502 / 1.0371 | 1.0494 / 1.0408 | 1.0486 / 1.0426 | 1.0465 / 1.0448 | 1.0435 / 1.0452 | 1.0408 / 1.0431 | 1.0378 / 1.0398 | 1.0356 / 1.0376 | 1.0309 / 1.0334 | 1.0219 / 1.0242 |

### 2.4 mux2i_1

The table below is read from build/derates/tt_125C_1v80/sky130_fd_sc_hd__mux2i_1.tsv.

| Years | DP 0 | DP 0.01 | DP 0.05 | DP 0.1 | DP 0.25 | DP 0.5 | DP 0.75 | DP 0.9 | DP 0.95 | DP 0.99 | DP 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0446 / 1.0212 | 1.0445 / 1.0206 | 1.0442 / 1.0203 | 1.0438 / 1.0200 | 1.0425 / 1.0193 | 1.0397 / 1.0179 | 1.0355 / 1.0158 | 1.0305 / 1.0135 | 1.0274 / 1.0119 | 1.0230 / 1.0089 | 1.0126 / 1.0002 |
| 2 | 1.0499 / 1.0237 | 1.0498 / 1.0230 | 1.0494 / 1.0226 | 1.0490 / 1.0223 | 1.0475 / 1.0215 | 1.0445 / 1.0199 | 1.0397 / 1.0176 | 1.0341 / 1.0150 | 1.0307 / 1.0133 | 1.0258 / 1.0099 | 1.0141 / 1.0002 |
| 3 | 1.0533 / 1.0252 | 1.0532 / 1.0245 | 1.0528 / 1.0241 | 1.0524 / 1.0238 | 1.0508 / 1.0229 | 1.0475 / 1.0213 | 1.0424 / 1.0188 | 1.0365 / 1.0160 | 1.0328 / 1.0141 | 1.0276 / 1.0106 | 1.0151 / 1.0003 |
| 5 | 1.0580 / 1.0274 | 1.0579 / 1.0266 | 1.0575 / 1.0262 | 1.0569 / 1.0258 | 1.0552 / 1.0249 | 1.0516 / 1.0231 | 1.0461 / 1.0204 | 1.0396 / 1.0173 | 1.0357 / 1.0153 | 1.0300 / 1.0115 | 1.0164 / 1.0003 |
| 7 | 1.0613 / 1.0289 | 1.0612 / 1.0280 | 1.0607 / 1.0276 | 1.0602 / 1.0272 | 1.0584 / 1.0262 | 1.0546 / 1.0243 | 1.0487 / 1.0215 | 1.0418 / 1.0183 | 1.0377 / 1.0162 | 1.0317 / 1.0121 | 1.0174 / 1.0003 |
| 10 | 1.0650 / 1.0306 | 1.0649 / 1.0297 | 1.0644 / 1.0292 | 1.0639 / 1.0288 | 1.0619 / 1.0278 | 1.0579 / 1.0257 | 1.0516 / 1.0228 | 1.0444 / 1.0193 | 1.0400 / 1.0171 | 1.0336 / 1.0128 | 1.0185 / 1.0003 |
| 15 | 1.0695 / 1.0327 | 1.0694 / 1.0317 | 1.0689 / 1.0312 | 1.0683 / 1.0308 | 1.0662 / 1.0296 | 1.0619 / 1.0275 | 1.0552 / 1.0243 | 1.0474 / 1.0206 | 1.0428 / 1.0183 | 1.0359 / 1.0137 | 1.0198 / 1.0003 |

### 2.5 fa_1

The table below is read from build/derates/tt_125C_1v80/sky130_fd_sc_hd__fa_1.tsv.

| Years | DP 0 | DP 0.01 | DP 0.05 | DP 0.1 | DP 0.25 | DP 0.5 | DP 0.75 | DP 0.9 | DP 0.95 | DP 0.99 | DP 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0276 / 1.0364 | 1.0319 / 1.0348 | 1.0327 / 1.0341 | 1.0328 / 1.0336 | 1.0323 / 1.0323 | 1.0304 / 1.0300 | 1.0277 / 1.0285 | 1.0250 / 1.0268 | 1.0231 / 1.0255 | 1.0202 / 1.0230 | 1.0205 / 1.0155 |
| 2 | 1.0309 / 1.0408 | 1.0357 / 1.0389 | 1.0366 / 1.0382 | 1.0367 / 1.0376 | 1.0361 / 1.0362 | 1.0340 / 1.0336 | 1.0310 / 1.0319 | 1.0280 / 1.0300 | 1.0259 / 1.0286 | 1.0227 / 1.0257 | 1.0229 / 1.0173 |
| 3 | 1.0331 / 1.0436 | 1.0382 / 1.0416 | 1.0391 / 1.0408 | 1.0393 / 1.0402 | 1.0386 / 1.0387 | 1.0363 / 1.0359 | 1.0331 / 1.0341 | 1.0299 / 1.0321 | 1.0277 / 1.0305 | 1.0242 / 1.0275 | 1.0245 / 1.0185 |
| 5 | 1.0360 / 1.0475 | 1.0415 / 1.0453 | 1.0425 / 1.0444 | 1.0427 / 1.0438 | 1.0420 / 1.0421 | 1.0395 / 1.0391 | 1.0360 / 1.0371 | 1.0325 / 1.0349 | 1.0301 / 1.0332 | 1.0264 / 1.0299 | 1.0266 / 1.0202 |
| 7 | 1.0381 / 1.0502 | 1.0439 / 1.0479 | 1.0450 / 1.0470 | 1.0452 / 1.0463 | 1.0444 / 1.0445 | 1.0418 / 1.0413 | 1.0381 / 1.0392 | 1.0343 / 1.0369 | 1.0318 / 1.0351 | 1.0279 / 1.0316 | 1.0282 / 1.0213 |
| 10 | 1.0404 / 1.0533 | 1.0466 / 1.0509 | 1.0477 / 1.0499 | 1.0479 / 1.0491 | 1.0471 / 1.0472 | 1.0443 / 1.0438 | 1.0404 / 1.0416 | 1.0364 / 1.0391 | 1.0337 / 1.0373 | 1.0296 / 1.0336 | 1.0299 / 1.0226 |
| 15 | 1.0432 / 1.0571 | 1.0499 / 1.0545 | 1.0511 / 1.0534 | 1.0513 / 1.0526 | 1.0504 / 1.0506 | 1.0474 / 1.0469 | 1.0432 / 1.0445 | 1.0389 / 1.0419 | 1.0360 / 1.0399 | 1.0317 / 1.0359 | 1.0320 / 1.0242 |

### 2.6 ebufn_2

The table below is read from build/derates/tt_125C_1v80/sky130_fd_sc_hd__ebufn_2.tsv.

| Years | DP 0 | DP 0.01 | DP 0.05 | DP 0.1 | DP 0.25 | DP 0.5 | DP 0.75 | DP 0.9 | DP 0.95 | DP 0.99 | DP 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0310 / 1.0271 | 1.0376 / 1.0270 | 1.0394 / 1.0268 | 1.0401 / 1.0266 | 1.0408 / 1.0258 | 1.0403 / 1.0242 | 1.0383 / 1.0216 | 1.0353 / 1.0187 | 1.0331 / 1.0167 | 1.0288 / 1.0129 | 1.0175 / 1.0000 |
| 2 | 1.0346 / 1.0302 | 1.0420 / 1.0302 | 1.0440 / 1.0300 | 1.0448 / 1.0297 | 1.0456 / 1.0288 | 1.0451 / 1.0270 | 1.0428 / 1.0242 | 1.0394 / 1.0208 | 1.0371 / 1.0186 | 1.0323 / 1.0144 | 1.0196 / 1.0000 |
| 3 | 1.0369 / 1.0322 | 1.0448 / 1.0322 | 1.0469 / 1.0320 | 1.0478 / 1.0317 | 1.0487 / 1.0308 | 1.0481 / 1.0288 | 1.0457 / 1.0258 | 1.0421 / 1.0222 | 1.0396 / 1.0199 | 1.0345 / 1.0154 | 1.0209 / 1.0000 |
| 5 | 1.0401 / 1.0350 | 1.0486 / 1.0349 | 1.0509 / 1.0347 | 1.0519 / 1.0344 | 1.0529 / 1.0334 | 1.0522 / 1.0313 | 1.0496 / 1.0280 | 1.0458 / 1.0241 | 1.0430 / 1.0216 | 1.0375 / 1.0167 | 1.0228 / 1.0000 |
| 7 | 1.0423 / 1.0369 | 1.0513 / 1.0369 | 1.0538 / 1.0366 | 1.0548 / 1.0363 | 1.0558 / 1.0352 | 1.0552 / 1.0330 | 1.0524 / 1.0295 | 1.0484 / 1.0255 | 1.0454 / 1.0228 | 1.0396 / 1.0176 | 1.0241 / 1.0000 |
| 10 | 1.0448 / 1.0391 | 1.0543 / 1.0390 | 1.0570 / 1.0388 | 1.0581 / 1.0384 | 1.0592 / 1.0373 | 1.0585 / 1.0350 | 1.0555 / 1.0313 | 1.0512 / 1.0270 | 1.0482 / 1.0241 | 1.0420 / 1.0186 | 1.0255 / 1.0000 |
| 15 | 1.0478 / 1.0417 | 1.0580 / 1.0417 | 1.0608 / 1.0414 | 1.0621 / 1.0410 | 1.0632 / 1.0398 | 1.0625 / 1.0373 | 1.0594 / 1.0334 | 1.0548 / 1.0288 | 1.0515 / 1.0257 | 1.0449 / 1.0199 | 1.0273 / 1.0000 |

## 3. Derate check

The check below (`keld check derates`) runs its own decks on aged netlists whose α is taken from the cases of tests/cases/derates, labelled by reading each netlist, and compares each item with its direct ratio within 0.01. It was read from build/reports/derate_check.md.

The derate check judged 510 items, of which 510 passed within 0.01, and left 6 not judged. Each item's KELD figure is a table entry, a table reading by the interpolation rule or a scalar class derate, and its direct ratio the largest aged-over-fresh delay ratio of the check's own decks at the reference point. The table below gives, per cell and aged corner, the count and the item of largest difference.

| Cell | Corner | Items judged | Passed | Not judged | Largest difference | Its item |
|---|---|---|---|---|---|---|
| clkinv_8 | tt_025C_1v80_10y_dp50 | 28 | 28 | 0 | -0.0005 | table reading rise at 12 y, DP 0.4 (1.0638 against 1.0643) |
| nor4_4 | tt_025C_1v80_10y_dp50 | 28 | 28 | 0 | -0.0005 | table reading rise at 12 y, DP 0.4 (1.0697 against 1.0702) |
| a2bb2o_2 | tt_025C_1v80_10y_dp50 | 28 | 28 | 0 | +0.0028 | table reading rise at 10 y, DP 0.999 (1.0296 against 1.0268) |
| mux2i_1 | tt_025C_1v80_10y_dp50 | 28 | 28 | 0 | +0.0010 | table reading rise at 10 y, DP 0.999 (1.0332 against 1.0322) |
| fa_1 | tt_025C_1v80_10y_dp50 | 28 | 28 | 0 | +0.0009 | table reading rise at 6 y, DP 0.97 (1.0347 against 1.0338) |
| ebufn_2 | tt_025C_1v80_10y_dp50 | 30 | 30 | 2 | +0.0019 | table reading rise at 10 y, DP 0.999 (1.0410 against 1.0391) |
| clkinv_8 | tt_085C_1v80_10y_dp50 | 28 | 28 | 0 | -0.0005 | table reading rise at 12 y, DP 0.4 (1.0704 against 1.0709) |
| nor4_4 | tt_085C_1v80_10y_dp50 | 28 | 28 | 0 | -0.0005 | table reading rise at 12 y, DP 0.4 (1.0650 against 1.0655) |
| a2bb2o_2 | tt_085C_1v80_10y_dp50 | 28 | 28 | 0 | +0.0023 | table reading rise at 10 y, DP 0.999 (1.0274 against 1.0251) |
| mux2i_1 | tt_085C_1v80_10y_dp50 | 28 | 28 | 0 | +0.0017 | table reading rise at 10 y, DP 0.999 (1.0303 against 1.0286) |
| fa_1 | tt_085C_1v80_10y_dp50 | 28 | 28 | 0 | +0.0006 | table reading rise at 6 y, DP 0.97 (1.0314 against 1.0309) |
| ebufn_2 | tt_085C_1v80_10y_dp50 | 30 | 30 | 2 | +0.0017 | table reading rise at 10 y, DP 0.999 (1.0380 against 1.0363) |
| clkinv_8 | tt_125C_1v80_10y_dp50 | 28 | 28 | 0 | -0.0006 | table reading rise at 12 y, DP 0.4 (1.0748 against 1.0754) |
| nor4_4 | tt_125C_1v80_10y_dp50 | 28 | 28 | 0 | -0.0005 | table reading rise at 12 y, DP 0.4 (1.0646 against 1.0650) |
| a2bb2o_2 | tt_125C_1v80_10y_dp50 | 28 | 28 | 0 | +0.0021 | table reading rise at 10 y, DP 0.999 (1.0263 against 1.0242) |
| mux2i_1 | tt_125C_1v80_10y_dp50 | 28 | 28 | 0 | +0.0019 | table reading rise at 10 y, DP 0.999 (1.0289 against 1.0270) |
| fa_1 | tt_125C_1v80_10y_dp50 | 28 | 28 | 0 | +0.0005 | table reading fall at 10 y, DP 0.999 (1.0302 against 1.0297) |
| ebufn_2 | tt_125C_1v80_10y_dp50 | 30 | 30 | 2 | +0.0015 | table reading rise at 10 y, DP 0.999 (1.0369 against 1.0354) |

The items below did not pass, each with its figure and reason.

| Result | Cell | Corner | Output edge | Item | Scenario | KELD figure | Direct ratio or reason |
|---|---|---|---|---|---|---|---|
| not judged | ebufn_2 | tt_025C_1v80_10y_dp50 | rise | class derate (three_state_disable) | 10 y, DP 0.5 | shift -0.046 ps | no ratio, as every three_state_disable class gives its shift; the disable check judges its tables |
| not judged | ebufn_2 | tt_025C_1v80_10y_dp50 | fall | class derate (three_state_disable) | 10 y, DP 0.5 | shift -1.566 ps | no ratio, as every three_state_disable class gives its shift; the disable check judges its tables |
| not judged | ebufn_2 | tt_085C_1v80_10y_dp50 | rise | class derate (three_state_disable) | 10 y, DP 0.5 | shift -0.163 ps | no ratio, as every three_state_disable class gives its shift; the disable check judges its tables |
| not judged | ebufn_2 | tt_085C_1v80_10y_dp50 | fall | class derate (three_state_disable) | 10 y, DP 0.5 | shift -2.181 ps | no ratio, as every three_state_disable class gives its shift; the disable check judges its tables |
| not judged | ebufn_2 | tt_125C_1v80_10y_dp50 | rise | class derate (three_state_disable) | 10 y, DP 0.5 | shift -0.258 ps | no ratio, as every three_state_disable class gives its shift; the disable check judges its tables |
| not judged | ebufn_2 | tt_125C_1v80_10y_dp50 | fall | class derate (three_state_disable) | 10 y, DP 0.5 | shift -2.340 ps | no ratio, as every three_state_disable class gives its shift; the disable check judges its tables |

## Appendix. Run

This report was written by `keld report derates --check build/reports/derate_check.md --out build/reports/derates.md` at KELD commit dc782ad-dirty on 2026-12-21 10:17:45 UTC, from the files of `keld derates` listed below. The derate decks, the check's decks and the first-order sweeps ran through the runner, whose cache under build/cache serves a deck whose text and inputs equal those of an earlier run with that run's lines.

- build/derates/tt_025C_1v80_10y_dp50/classes.tsv
- build/derates/tt_085C_1v80_10y_dp50/classes.tsv
- build/derates/tt_125C_1v80_10y_dp50/classes.tsv
- build/derates/tt_125C_1v80/sky130_fd_sc_hd__clkinv_8.tsv
- build/derates/tt_125C_1v80/sky130_fd_sc_hd__nor4_4.tsv
- build/derates/tt_125C_1v80/sky130_fd_sc_hd__a2bb2o_2.tsv
- build/derates/tt_125C_1v80/sky130_fd_sc_hd__mux2i_1.tsv
- build/derates/tt_125C_1v80/sky130_fd_sc_hd__fa_1.tsv
- build/derates/tt_125C_1v80/sky130_fd_sc_hd__ebufn_2.tsv

This committed copy was made on purpose by `make derate-reports` from build/reports/derates.md, written on 2026-12-21T10:17:52Z, at KELD commit dc782ad-dirty (git describe at copy time).
