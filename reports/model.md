# NBTI model check

## 1. Results

The table below gives the shape of ΔVth for each exponent: the log-log slope between 5 and 10 years against n, the shift without stress, and the rise with α. Every one of the 13 items passes.

| Exponent | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| n = 0.16 | slope of log ΔVth on log t, 5 to 10 y | 0.158993 (0.9937 n) | 0.16 ± 1% | pass |
| n = 0.16 | ΔVth at α = 0, 10 y, 125 C | 0 V | exactly 0 | pass |
| n = 0.16 | ΔVth over α = 0.1 to 1.0, 10 y, 125 C | least rise 0.747 mV | strictly rising | pass |
| n = 1/4 | slope of log ΔVth on log t, 5 to 10 y | 0.248510 (0.9940 n) | 0.25 ± 1% | pass |
| n = 1/4 | ΔVth at α = 0, 10 y, 125 C | 0 V | exactly 0 | pass |
| n = 1/4 | ΔVth over α = 0.1 to 1.0, 10 y, 125 C | least rise 1.485 mV | strictly rising | pass |
| n = 1/6 | slope of log ΔVth on log t, 5 to 10 y | 0.165624 (0.9937 n) | 0.166667 ± 1% | pass |
| n = 1/6 | ΔVth at α = 0, 10 y, 125 C | 0 V | exactly 0 | pass |
| n = 1/6 | ΔVth over α = 0.1 to 1.0, 10 y, 125 C | least rise 0.703 mV | strictly rising | pass |

## 2. Parameters

The parameters were read from the file below, whose SHA-256 is that of its bytes.

| File | SHA-256 |
|---|---|
| params/nbti_assumed.toml | 6c2f2940e231464991e0e8abcf03f52d3e450d3256a902a0c22f18cd38e02f42 |

Kv, ξ1, ξ2, C and te are assumed, not taken from the paper.

## 3. Calibration range

Kv of each exponent is set for a ΔVth between 20 and 60 mV at 10 years, α = 0.5 and 125 C, with n = 1/4 above n = 1/6. The table below gives the shift of each exponent there.

| Exponent | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| n = 0.16 | ΔVth at α = 0.5, 10 y, 125 C | 39.981 mV | 20 to 60 mV | pass |
| n = 1/4 | ΔVth at α = 0.5, 10 y, 125 C | 48.027 mV | 20 to 60 mV | pass |
| n = 1/6 | ΔVth at α = 0.5, 10 y, 125 C | 35.982 mV | 20 to 60 mV | pass |
| n = 1/4 | ΔVth over n = 1/6 at α = 0.5, 10 y, 125 C | 48.027 over 35.982 mV | above 1/6 | pass |

This report was written by `keld check model --report`, which writes the whole report.

This committed copy was made on purpose by `keld check model --report build/reports/model.md` from build/reports/model.md, written on 2026-12-21T01:34:35Z, at KELD commit a931dcd (git describe at copy time).
