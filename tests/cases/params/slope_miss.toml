# ---------------------------------------------------------------------------
# slope_miss.toml  Parameter file whose small C bends the long-time slope
# ---------------------------------------------------------------------------
n_default = "0.16"
tclk  = { value = 1.0,     unit = "ns" }
tox   = { value = 4.23,    unit = "nm" }
xi1   = { value = 0.9,     unit = "1" }
xi2   = { value = 0.5,     unit = "1" }
te    = { value = 0.5,     unit = "nm" }
C     = { value = 1.0e-4,  unit = "nm^2/s" }
Ea_C  = { value = 0.49,    unit = "eV" }
Ea_Kv = { value = 0.245,   unit = "eV" }
T_ref = { value = 125.0,   unit = "degC" }

[Kv]
"0.16" = { value = 3.01e-3, unit = "V^3.125*s^-0.5" }
"1/4"  = { value = 0.104,   unit = "V^2*s^-0.5" }
"1/6"  = { value = 3.15e-3, unit = "V^3*s^-0.5" }
