# gm/ID tables and mismatch coefficients

The sizing engine reads the kit's devices through tables rather than through its own device equations. `make tables` runs one ngspice 45 DC sweep for each device and corner and writes the tables under `build/gmid/KIT/DEVICE.CORNER.tsv`. The same step fits one Pelgrom coefficient for each device type into `build/gmid/KIT/DEVICE.avt`. Tables are built on every run and never committed.

## Devices and grid

| Kit | Devices | Library | Finger width × fingers |
|---|---|---|---|
| SKY130 | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | combined `sky130.lib.spice` | 1.0 µm × 2 |
| SG13G2 | sg13_lv_nmos, sg13_lv_pmos | `cornerMOSlv.lib`, with the kit's `.spiceinit` beside each deck and PDK=ihp-sg13g2 | 1.0 µm × 2 |

- Corners are tt, ss_cold, ss_hot and ff_hot, with the process, supply and temperature that the locked limits files give. The sweep reads them from those files.
- L runs over the kit file's table lengths from each device's minimum to 2 µm, 8 to 12 values.
- VGS runs from 0 to VDD in 10 mV steps. VDS takes 50 mV and 1/4, 1/2, 3/4 and 1 of VDD. VSB takes 0, 1/4, 1/2, 3/4 and 1 of VDD, because the tail node of the comparator sits above VDD/2 at high common mode.
- A PMOS is swept with every source negated, and the table holds magnitudes.
- Each run has one thread and a folder of its own, and make runs as many at once as there are cores.

## Columns

| Column | Unit | Source |
|---|---|---|
| id_w | µA/µm | drain current over the total width |
| gm_id | S/A | gm over ID |
| gds_id | 1/V | gds over ID |
| vt | V | the model's threshold voltage |
| cgg_w | fF/µm | gate capacitance, overlap included |
| cgd_w | fF/µm | gate-drain capacitance, overlap included |
| cdd_w | fF/µm | drain capacitance, junction and overlap included |

The kit file names the operating-point values of its model and the sums that make each column. BSIM4 on SKY130 gives intrinsic capacitances only. So each sweep deck also holds, for every length, one device driven in AC at the gate and one at the drain, at VGS = VDS = VDD/2 and VSB = 0. The difference between their AC capacitances and the model's terms at that point is the overlap, which is added to every row. On SG13G2 PSP gives the overlap itself, and the AC difference stays small. A negative difference beyond 5 % of the AC value stops the sweep, because it shows a term of the wrong sign.

The reader in `gmid/table.tcl` interpolates any column at a given L, VDS and VSB, keyed by VGS, by ID/W (in log, on the branch found from the top of VGS) or by gm/ID (above its peak). It is linear between the grid points on every axis and exact on them. A point outside the grid, a missing, cut or garbled table and a kit that is not on this machine fail.

## Mismatch coefficients

We define AVT on the pair, so that sigma(VGS(A) − VGS(B)) = AVT / sqrt(W·L) with W and L in µm. For each device, 100 pairs of diode-connected single-finger devices at tt with mismatch are fed the same current, 0.5 µA per square for NMOS and 0.2 µA for PMOS, which is moderate inversion. One area is 1 µm by the minimum length, the other 4 µm by 1 µm, with the seeds 101 and 202. The fit is the geometric mean of sigma·sqrt(W·L) at the two areas.

## Figures at tt

The tables below are printed by `make gmid-report` on commit ed6b2c6. VT is read at VGS = VDD/2.

### SKY130, 27 °C, VDS = 0.9 V, VSB = 0

| Device | L (µm) | VT (V) | gm/ID at 1 µA/µm (S/A) | at 10 µA/µm | at 100 µA/µm | fT at gm/ID = 10 (GHz) | fT at VGS = VDD (GHz) |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 0.770 | 19.9 | 13.1 | 4.2 | 29.1 | 59.5 |
| nfet_01v8 | 1.0 | 0.615 | 15.8 | 6.5 | 1.4 | 1.1 | 3.2 |
| pfet_01v8 | 0.15 | 0.626 | 13.9 | 7.1 | 1.9 | 6.3 | 24.4 |
| pfet_01v8 | 1.0 | 0.960 | 10.5 | 3.4 | beyond the table | 0.4 | 1.2 |
| nfet_01v8_lvt | 0.15 | 0.608 | 21.2 | 15.6 | 4.4 | 42.7 | 60.6 |
| nfet_01v8_lvt | 1.0 | 0.494 | 16.6 | 6.6 | 1.6 | 1.2 | 3.8 |
| pfet_01v8_lvt | 0.35 | 0.284 | 11.4 | 5.0 | 1.4 | 2.0 | 7.4 |
| pfet_01v8_lvt | 1.0 | 0.381 | 8.4 | 3.5 | beyond the table | 0.2 | 1.3 |

| Device | AVT fit (mV·µm) | Pairs | W × L (µm) | sigma (mV) | sigma × sqrt(WL) (mV·µm) |
|---|---|---|---|---|---|
| nfet_01v8 | 7.64 | 100 | 1 × 0.15 | 25.88 | 10.02 |
|  |  | 100 | 4 × 1 | 2.92 | 5.83 |
| pfet_01v8 | 7.68 | 100 | 1 × 0.15 | 16.23 | 6.29 |
|  |  | 100 | 4 × 1 | 4.69 | 9.37 |
| nfet_01v8_lvt | 7.27 | 100 | 1 × 0.15 | 18.72 | 7.25 |
|  |  | 100 | 4 × 1 | 3.65 | 7.29 |
| pfet_01v8_lvt | 12.86 | 100 | 1 × 0.35 | 21.41 | 12.67 |
|  |  | 100 | 4 × 1 | 6.53 | 13.05 |

### SG13G2, 27 °C, VDS = 0.6 V, VSB = 0

| Device | L (µm) | VT (V) | gm/ID at 1 µA/µm (S/A) | at 10 µA/µm | at 100 µA/µm | fT at gm/ID = 10 (GHz) | fT at VGS = VDD (GHz) |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.13 | 0.456 | 22.8 | 12.5 | 5.2 | 23.1 | 71.0 |
| sg13_lv_nmos | 1.0 | 0.255 | 17.9 | 7.6 | 2.0 | 1.1 | 2.7 |
| sg13_lv_pmos | 0.13 | 0.419 | 20.6 | 10.2 | 3.2 | 13.1 | 36.9 |
| sg13_lv_pmos | 1.0 | 0.352 | 11.8 | 4.0 | beyond the table | 0.3 | 0.8 |

| Device | AVT fit (mV·µm) | Pairs | W × L (µm) | sigma (mV) | sigma × sqrt(WL) (mV·µm) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 5.88 | 100 | 1 × 0.13 | 17.03 | 6.14 |
|  |  | 100 | 4 × 1 | 2.82 | 5.64 |
| sg13_lv_pmos | 3.38 | 100 | 1 × 0.13 | 9.53 | 3.44 |
|  |  | 100 | 4 × 1 | 1.66 | 3.31 |

"Beyond the table" means that the device does not reach that current density at VGS = VDD.

## Checks

The unit tests (`make test`) hold the tables and the fits against separate runs.

- ID/W and gm/ID at eleven points, against a separate ngspice operating point within 2 %. Nine points have three or four fingers of the table's finger width, one has two fingers of 2 µm, and one has the table's own geometry. The two nfet_01v8 points at three fingers and L = 0.5 µm, both PMOS points, the point at the table's own geometry and all three SG13G2 points agree.
- Cgg, Cgd and Cdd per width at ten points, against an AC run of a separate deck within 10 %. Six of them have the table's two fingers, in saturation and in the linear region, and four have three fingers.
- fT from the table against gm of the separate run over 2π Cgg of its AC run, within 10 %.
- The fitted AVT against the sigma of 40 pairs of 2 by 0.5 µm with seed 303, within 20 %, for all six devices.
- The SG13G2 fits against sqrt(2) times the kit's own delvto coefficient, and the two SKY130 nfet_01v8 areas against the scaling that the kit's subcircuit writes, within 20 %.
- The reader on a small table with hand values: grid points, unequal weights on every axis, lookups by ID/W and by gm/ID, eleven points just outside the grid, and broken files.

## What the checks found

Six cases miss and stay listed in `tests/misses`.

- On SKY130 the current per width depends on the finger count and the finger width, because the model's VT falls as the total width grows. At three fingers of nfet_01v8_lvt at L = 0.15 µm, ss_cold and VGS = 0.6 V, the table's ID/W is 7.2 % low, while the same device at the table's two fingers agrees. Four fingers of nfet_01v8 at ff_hot differ by 2.2 %, and two fingers of 2 µm by 10 %.
- Cdd per width depends on the finger count, because the junctions follow the fingers. Three fingers put two drains beside the gate where two fingers put one, and their Cdd/W is 10 to 16 % above the table's.
- SKY130 scales the mismatch of its devices with 1/L, 1/W and 1/(W·L) beyond the Pelgrom law. For nfet_01v8 the two areas give 10.0 and 5.8 mV·µm, and 40 pairs of 2 by 0.5 µm spread 5.26 mV against 7.64 mV from the fit. The other three SKY130 devices and both SG13G2 devices hold the fit within 20 % at the third area.

The engine of the next step should therefore correct ID/W and VT for the width and finger count of each device, scale the junction share of Cdd by the drains that its fingers give, and take the sigma of the nfet_01v8 pairs at their own area, not from one coefficient.
