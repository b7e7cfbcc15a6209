<!-- Written by make mc-full (tclsh sizer/mc_full_note.tcl) from doc/monte_carlo.template.md on commit @COMMIT@. Edit the template. -->
# Offset Monte Carlo of @SAMPLES@ samples

The offset bench finds the input offset of the committed `strongarm_boosted` cell by a search on the first edge after idle. Sign-off draws @SIGNOFF_SAMPLES@ mismatch samples of it, and at 95 % confidence the cell's sigma then lies within @SIGNOFF_INTERVAL@ times the sigma measured. This note draws @SAMPLES@ samples for each kit at tt and at ss_cold, which narrows that interval to @INTERVAL@ times. SKY130 runs on its extracted cell and SG13G2 on its schematic, because the SG13G2 layout is not drawn yet. The project's own stretch rows of the offset at ss_cold, which were sign-off rows, now live here. Its figures are not gated, and `make test` holds only their freshness.

## Method

- `make mc-full` runs `signoff sim` on the offset bench once for each kit and corner, with `--samples @SAMPLES@ --seed @SEED@`, and then writes this note. Each kit's section gives the commands as they ran, with the commit of the tree.
- Sign-off runs each sample in a folder of its own, one ngspice run of one thread to a sample, and sets the sample's seed in its deck. The seeds of each run are in the results table.
- A sample whose log prints `offset_mv` has a value. A sample has no value when its cell decides wrong at a bound of ±150 mV, so that the search has no flip to find, or when ngspice took its operating point from the transient fallback, which is not idle. Any other log fails the run.
- We take the mean and the sigma (over n − 1) of the samples with a value. The 95 % interval of sigma is s·sqrt((n − 1)/χ²(0.975)) to s·sqrt((n − 1)/χ²(0.025)), with the chi-square quantiles of n − 1 degrees of freedom computed in Tcl.
- Sign-off's own sigma over the same runs stands beside ours. Sign-off gives none when a sample has no value.
- Each kit's section records the SHA-256 of the sizes, the bench and the sources of the netlist that ran, which are the layout generator's for SKY130 and the netlist writer's for SG13G2. While `unbuilt:mc_full:KIT` is off the pending list, `make test` fails when one of those files differs, so a change to the cell lists the row again until `make mc-full` runs on it.

## Results

@RESULTS@

## SKY130

@SKY130@

## SG13G2

@SG13G2@
