# Offset Monte Carlo of 500 samples

## SKY130

| File | SHA-256 |
|---|---|
| `design/sky130/strongarm_boosted.sizes.tcl` | `0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef` |
