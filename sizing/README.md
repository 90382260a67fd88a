# gm/ID sizing

We size the lysbuf transistors from gm/ID tables of the four sky130 core devices (nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8, pfet_01v8). Every device is simulated as a single 10 um finger with source and bulk at the rail, |VDS| = 0.9 V and |VGS| stepped from 0 to 1.8 V in 5 mV steps. The drain current comes from a DC sweep. At every gate step a 1 MHz small-signal analysis gives gm, gds and Cgg, so the tables hold terminal values including overlap capacitance. The small-signal gm agrees with the derivative of the DC current to within 0.5 %.

Lengths are 0.15, 0.5, 1, 2 and 4 um, except pfet_01v8_lvt, which starts at 0.35 um.

## Tables

One CSV per device and corner is written to `build/gmid/` (for example `nfet_01v8_lvt_tt.csv`), with the columns below.

| Column | Unit | Content |
|---|---|---|
| l_um | um | drawn length |
| vgs_v | V | gate-source voltage magnitude |
| id_per_w_a_per_um | A/um | drain current per width |
| gm_over_id_per_v | 1/V | gm/ID |
| gds_over_id_per_v | 1/V | gds/ID |
| ft_hz | Hz | gm / (2 pi Cgg) |

| Corner | Process | Passives | Temperature |
|---|---|---|---|
| tt | tt | nominal | 27 C |
| ss_cold | ss | high | -40 C |
| ss_hot | ss | high | 125 C |
| ff_cold | ff | low | -40 C |
| ff_hot | ff | low | 125 C |

The corner supply is not applied, because the bias is set by the sweep itself.

## Running

```
python3 sizing/gmid_sweep.py --out build/gmid --corners tt,ss_cold,ss_hot,ff_cold,ff_hot --jobs 2
python3 sizing/size_devices.py --tables build/gmid --devices sizing/devices.csv --verify
```

The sweep runs one ngspice deck per device and corner in `build/gmid/runs/` and takes about 25 s for all five corners with two jobs. Tables are written only when every run has passed and every value is numeric. Otherwise the script stops with a non-zero exit.

`size_devices.py` reads `sizing/devices.csv` and prints W (rounded up to 0.01 um), VGS, 2/(gm/ID) as a VDS,sat estimate, gm/gds and fT for every row. A length between two swept lengths is interpolated in log L. The script exits non-zero if a table is missing or if a gm/ID or L lies outside the table. With `--verify` every sized device is simulated at its printed W and VGS, and the current error is printed.

## Caveats

- Model bins refuse pfet_01v8_lvt below L = 0.35 um (0.15, 0.25 and 0.3 um were tried) and nfet_01v8_lvt at 0.12 um. ngspice then stops with "could not find a valid modelname". Every combination in the tables is accepted.
- Current does not scale linearly with width. At W of about 2.6 um the nfet_01v8 carries 13 % (L = 2 um) to 17 % (L = 0.5 um) less current than the table predicts, so narrow devices must be checked with `--verify` and their W adjusted.
- The pfet_01v8 model has kinks in which gm/ID rises again with VGS, so one gm/ID can occur at two values of VGS. The largest are at L = 0.15 um (14.3 to 15.4 /V between 0.41 and 0.63 V at tt, 17.5 to 19.8 /V at the cold corners) and at every length near |VGS| = 1 V in the cold corners (about 21 to 22 /V). The crossing nearest strong inversion is used and the row is flagged. The other three devices are monotonic.
- Points below 1e-11 A/um are ignored when sizing because gmin and junction leakage set the current there.
- The pfet_01v8_lvt peaks at or below VGS = 0 at the tt and hot corners, so its true weak-inversion peak lies outside the sweep.
