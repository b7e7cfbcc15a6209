<!-- Written by make mc-full (tclsh sizer/mc_full_note.tcl) from doc/monte_carlo.template.md on commit 7dc7c1f. Edit the template. -->
# Offset Monte Carlo of 500 samples

## SKY130

| File | SHA-256 |
|---|---|
| `design/sky130/strongarm_boosted.sizes.tcl` | `0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef` |
| `benches/offset.sp` | `0123456789abcdef` |
