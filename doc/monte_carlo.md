<!-- Written by make mc-full (tclsh sizer/mc_full_note.tcl) from doc/monte_carlo.template.md on commit 355d464. Edit the template. -->
# Offset Monte Carlo of 500 samples

The offset bench finds the input offset of the committed `strongarm_boosted` cell by a search on the first edge after idle. Sign-off draws 40 mismatch samples of it, and at 95 % confidence the cell's sigma then lies within 0.82 to 1.28 times the sigma measured. This note draws 500 samples for each kit at tt and at ss_cold, which narrows that interval to 0.94 to 1.07 times. SKY130 runs on its extracted cell and SG13G2 on its schematic, because the SG13G2 layout is not drawn yet. The project's own stretch rows of the offset at ss_cold, which were sign-off rows, now live here. Its figures are not gated, and `make test` holds only their freshness.

## Method

- `make mc-full` runs `signoff sim` on the offset bench once for each kit and corner, with `--samples 500 --seed 1221`, and then writes this note. Each kit's section gives the commands as they ran, with the commit of the tree.
- Sign-off runs each sample in a folder of its own, one ngspice run of one thread to a sample, and sets the sample's seed in its deck. The seeds of each run are in the results table.
- A sample whose log prints `offset_mv` has a value. A sample has no value when its cell decides wrong at a bound of ±150 mV, so that the search has no flip to find, or when ngspice took its operating point from the transient fallback, which is not idle. Any other log fails the run.
- We take the mean and the sigma (over n − 1) of the samples with a value. The 95 % interval of sigma is s·sqrt((n − 1)/χ²(0.975)) to s·sqrt((n − 1)/χ²(0.025)), with the chi-square quantiles of n − 1 degrees of freedom computed in Tcl.
- Sign-off's own sigma over the same runs stands beside ours. Sign-off gives none when a sample has no value.
- Each kit's section records the SHA-256 of the sizes, the bench and the sources of the netlist that ran, which are the layout generator's for SKY130 and the netlist writer's for SG13G2. While `unbuilt:mc_full:KIT` is off the pending list, `make test` fails when one of those files differs, so a change to the cell lists the row again until `make mc-full` runs on it.

## Results

| Kit | Corner | Netlist | Samples | With a value | Without a value | Mean (mV) | Sigma (mV) | 95 % interval of sigma (mV) | Sign-off's sigma (mV) | Seeds |
|---|---|---|---|---|---|---|---|---|---|---|
| SKY130 | tt | extracted | 500 | 500 | 0 | 13.51 | 31.60 | 29.76 to 33.69 | 31.6 | 12210001 to 12210500 |
| SKY130 | ss_cold | extracted | 500 | 500 | 0 | 17.07 | 42.55 | 40.07 to 45.36 | 42.55 | 12210001 to 12210500 |
| SG13G2 | tt | schematic | 500 | 500 | 0 | 0.93 | 29.89 | 28.15 to 31.87 | 29.89 | 12210001 to 12210500 |
| SG13G2 | ss_cold | schematic | 500 | 496 | 4 (4 wrong decision at 150 mV) | 2.95 | 53.97 | 50.81 to 57.55 | none | 12210001 to 12210500 |

## SKY130

The runs of SKY130 took the extracted cell.

| Corner | Commit | Command |
|---|---|---|
| tt | `355d464` | `signoff sim signoff/sky130.toml offset --corner tt --samples 500 --seed 1221 --out build/mc_full/sky130/tt -j 8` |
| ss_cold | `355d464` | `signoff sim signoff/sky130.toml offset --corner ss_cold --samples 500 --seed 1221 --out build/mc_full/sky130/ss_cold -j 8` |

![Offset of SKY130 at tt](monte_carlo_sky130_tt.svg)

![Offset of SKY130 at ss_cold](monte_carlo_sky130_ss_cold.svg)

The runs read these files, and `make test` holds them to these digests.

| File | SHA-256 |
|---|---|
| `design/sky130/strongarm_boosted.sizes.tcl` | `ea352064ce4783dd40976c3475a16183adf1bd993c39162fc2f236b4ab05bfab` |
| `benches/offset.sp` | `2c70850223c37c1b65653c20aa306d0069f5501ce52d1bdd22fa4d8a756197c5` |
| `layout/channels.tcl` | `15abfb0358bf4f19201768a6b3d9a71458bd75f54789ed3d65d6583b768ad328` |
| `layout/columns.tcl` | `8a7c7f64a624b7fe7b801f4d59810495bcf1fb65945ff6ebdda1dd9d0365f127` |
| `layout/devices.tcl` | `a6bcdbcd72b47f8363f1d8a00f15a3907d07118d7d0b5268cf002c1475c8fdb6` |
| `layout/generate.tcl` | `e9c428ca18d70f282d524923f5b85d8ac04e5837a92de61ca3cb2790230c7487` |
| `layout/latch.tcl` | `1399db3454003efe6ed845238825cbcd0e9d615d0aeebfb2a1cd977d9f683b0a` |
| `layout/latch_wiring.tcl` | `f60e34c07fbd0f3b8dbf4afdb625f6868778e2fb82ac53d2e1762454f4d94c14` |
| `layout/refusals.tcl` | `a1d1551942eb5e6b37424d7b40f9b3f65b83f40b4ffed85558ec28a93ef0597a` |
| `layout/rows.tcl` | `b30e24ea8ba92dfd495e3f6241135be8afd3e908195289f7789e0f653a1247e7` |
| `layout/shapes.tcl` | `1cd9b49829573b8b0c666fcd80b333c1a2dcb37b13ed7d98be173eba96b870f5` |
| `layout/tracks.tcl` | `aa968b903b9bdd5f0644682a01718dc5c56e343a3bea1d724fb2839af596c918` |
| `sizer/sizes.tcl` | `a07704f61bac5ab4b33cb3c05c59d5521fed373bfe7e81b2235dcb1f6c1bdc0d` |
| `kits/sky130.tcl` | `343910b93a515ef0e8e56545a02c4742ddb087221f94665ae0858171b9533b0b` |

## SG13G2

The runs of SG13G2 took the schematic.

| Corner | Commit | Command |
|---|---|---|
| tt | `355d464` | `signoff sim signoff/sg13g2.toml offset --corner tt --samples 500 --seed 1221 --out build/mc_full/sg13g2/tt -j 8` |
| ss_cold | `355d464` | `signoff sim signoff/sg13g2.toml offset --corner ss_cold --samples 500 --seed 1221 --out build/mc_full/sg13g2/ss_cold -j 8` |

At ss_cold, the samples of these seeds gave no value: 12210050 (wrong decision at 150 mV), 12210167 (wrong decision at 150 mV), 12210328 (wrong decision at 150 mV), 12210338 (wrong decision at 150 mV).

![Offset of SG13G2 at tt](monte_carlo_sg13g2_tt.svg)

![Offset of SG13G2 at ss_cold](monte_carlo_sg13g2_ss_cold.svg)

The runs read these files, and `make test` holds them to these digests.

| File | SHA-256 |
|---|---|
| `design/sg13g2/strongarm_boosted.sizes.tcl` | `dfe96df68e4606204277571b444e9e9dccd450887feaf02d41d20a1b56f0bb05` |
| `benches/offset.sp` | `2c70850223c37c1b65653c20aa306d0069f5501ce52d1bdd22fa4d8a756197c5` |
| `emit/netlist.tcl` | `d642a76fa2e4e0fde3817e50d0ff3e4c9c17533e1eee0eb61245e8783b9e438d` |
| `sizer/sizes.tcl` | `a07704f61bac5ab4b33cb3c05c59d5521fed373bfe7e81b2235dcb1f6c1bdc0d` |
| `kits/sg13g2.tcl` | `65a102fd9c00eded6d9ef46e0f356abfe367c90178e7a0e06c2f38ea1c7f371e` |
