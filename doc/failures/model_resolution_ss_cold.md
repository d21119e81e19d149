# Equivalent resolution at ss_cold

## What failed

The model gives an equivalent resolution far above the 8 ps limit at ss_cold (ss, 1.62 V). The figure is the worst of eight fixed-seed mismatch draws of the ring deck, with the other blocks nominal.

| Temperature | Draws 1 to 8 (ps) | Worst (ps) | Step (ps) | ρ over the draws (ppm) |
|---|---|---|---|---|
| -40 C | 24.9, 5.8, 16.3, 9.4, 4.9, 13.9, 7.4, 31.3 | 31.3 (seed 8) | 36.5 to 39.8 | -4,776 to +5,231 |
| 125 C | 5.1, 10.5, 6.9, 17.3, 15.7, 9.2, 16.9, 6.8 | 17.3 (seed 4) | 32.8 to 35.0 | -1,370 to +5,822 |

## Cause

Both terms that dominate are a constant times SIGN, a step at zero whose third harmonic falls in band at 1.04 ps of resolution for each ps.

- The ratio error under mismatch. Its spread over the draws is about 3,000 ppm, so 80ρ reaches 0.2 to 0.4 steps, 8 to 16 ps. This is the rho_mismatch row, which is open.
- The time each ring loses over a stop and restart. On the slip bench at ss_cold and -40 C, ring X loses 54 to 61 ps and ring Y 38 to 55 ps at its held phases, so ring X starts about 11 ps late on average in every frame. At 125 C the two rings lose about the same (36 to 47 ps and 38 to 49 ps).

The two can cancel in part, which is why a draw with ρ near +5,000 ppm at -40 C gives 4.9 ps while one near -4,800 ppm gives 31.3 ps. The quantization error (about 0.085 step, 3.2 ps) and the jitter estimate (0.17 ps at -40 C and 0.28 ps at 125 C per conversion) are small beside them.

## Fix

None is in the tree. The resolution row needs the ring ratio spread cut to about a third, which the note "Ring ratio spread under mismatch" prices at several times the ring current, and a restart that costs both rings the same time. The row stays open.

## Run that showed it

`signoff sim signoff/tdc.toml model --corner ss_cold --at temp=-40` and `--at temp=125`, each printing every draw as `resolution_drawN_ps`.
