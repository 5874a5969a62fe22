# Linearity

`make linearity` builds a 12-bit converter from the stage model and an ideal back end at each
locked corner and prints its DNL and INL. Each corner first runs the `model` bench
(`signoff sim signoff/mdac.toml model --corner C --out build/linearity/C`), whose block runs give
that corner's parameter file. The model then converts a slow ramp from 2 mV below -FS to 2 mV above
+FS, 16 conversions a code, without noise. Each conversion is rebuilt as `(D vref + Q(residue)) / 4`
with an ideal 10-bit quantiser Q over the 1 V full scale, and the DNL and INL come from the code
density of the 4094 inner codes (end-point INL). The figures are the worst of each.

The run below was made with `make -j2 linearity` on the working tree of commit 463f9fa with the
model, its benches and the extracted core as described in `doc/notes/model.md`, in 1549 s and
44.9 CPU-minutes on a machine that other simulations loaded. Its last lines:

```
tt       dnl_lsb = -0.2471 inl_lsb = 0.3125 missing_codes = 0
ss_cold  dnl_lsb = -0.2471 inl_lsb = 0.2958 missing_codes = 0
ss_hot   dnl_lsb = -0.3727 inl_lsb = -0.5311 missing_codes = 0
ff_cold  dnl_lsb = -0.1844 inl_lsb = -0.2652 missing_codes = 0
ff_hot   dnl_lsb = -0.6864 inl_lsb = -1.0180 missing_codes = 0
```

| Corner | A0 (dB) | beta | DNL (LSB) | INL (LSB) | Missing codes |
|---|---|---|---|---|---|
| tt | 82.46 | 0.1565 | -0.25 | +0.31 | 0 |
| ss_cold | 82.91 | 0.1598 | -0.25 | +0.30 | 0 |
| ss_hot | 76.78 | 0.1642 | -0.37 | -0.53 | 0 |
| ff_cold | 85.21 | 0.1488 | -0.18 | -0.27 | 0 |
| ff_hot | 71.58 | 0.1550 | -0.69 | -1.02 | 0 |

The specification has no row on DNL or INL. No corner has a missing code, and the INL passes 1 LSB
at ff_hot only. The worst DNL sits where the sub-ADC decision changes. There the reconstructed
input jumps by `vref / 4` times the stage's static gain error `1 / (1 + A0 beta)`, and the codes
at the jump lose that much width between them: 0.25 LSB at tt and 0.87 LSB at ff_hot, shared by
two codes where the jump falls across a code edge. That is the same A0 that makes `model_residue` miss at ff_hot (0.108 %FS
in this run, `row model_residue, missed`); the other corners met it and every corner met `sndr`.
With a DNL step of 1/16 LSB from the ramp, figures closer than about 0.06 LSB are not resolved.
