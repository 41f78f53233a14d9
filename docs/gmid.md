# gm/ID tables

## 1 Tables

The OTA model and the sizing read every transistor from gm/ID tables instead
of from a square law. Each table holds one finger of one kit device at one
corner, simulated by ngspice from the kit's models over a grid of VGS, VDS,
VSB and L. The tables are built in `build/gmid` by `kahsettle gmid` (or
`make tables`, which `make check` runs first) and are never committed. The
code is kahsettle/gmid.py and the deck is benches/gmid/device.sp.j2. The kit's
devices and corners, the ngspice runs and the reading of table files are
kept in kahsettle/kit.py, which the gm/ID and switch tables both use and
which imports neither, and the gmid command builds the two sets together.

### 1.1 Devices and corners

The design set is listed below. Both devices are tabled at the finger width
of the tile unit.

| Device | Model | Finger width | Lengths (um) |
|--------|-------|--------------|--------------|
| nfet_01v8 | sky130_fd_pr__nfet_01v8 | 2 um | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0 |
| pfet_01v8 | sky130_fd_pr__pfet_01v8 | 2 um | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0 |

Every table of the set is built at the five corners below, each with the
kit's section of that name at typical passives.

| Corner | Section | Temperature |
|--------|---------|-------------|
| tt_27c | tt | 27 C |
| ss_125c | ss | 125 C |
| ss_m40c | ss | -40 C |
| ff_m40c | ff | -40 C |
| ff_125c | ff | 125 C |

nfet_01v8_lvt and pfet_01v8_lvt can be tabled one at a time with
`--device` (the LVT PMOS from 0.35 um, its shortest bin), but they are not in
the design set.

### 1.2 Grid and bias

The grid is given in the table below. For a PMOS every voltage is a
magnitude, so VGS stands for VSG, VDS for VSD and VSB for VBS.

| Axis | Range | Step | Points |
|------|-------|------|--------|
| VGS | 0 to 1.8 V | 25 mV | 73 |
| VDS | 0 to 1.8 V | 25 mV | 73 |
| VSB | 0 to 0.8 V | 0.1 V | 9 |
| L | the lengths of section 1.1 | | 9 |

The deck holds one instance per length and VSB, 81 in all, each with its
body at 0 V, its source VSB away from the body and its gate and drain driven
from the two swept sources through unity-gain VCVS. One two-dimensional dc sweep of VGS
and VDS then covers the whole table in a single ngspice run. Each instance
has nf = 1 and the diffusion of a one-finger leaf as Magic extracts it, ad =
as = 0.29 um x W and pd = ps = 2 (W + 0.29 um), which is 0.58 um2 and
4.58 um at W = 2 um.

### 1.3 Quantities

Every table holds the quantities below, saved from the device's
operating-point vectors. They are per finger, in SI units, and stored as
magnitudes, so the PMOS values are positive as well.

| Quantity | Meaning |
|----------|---------|
| id | drain current |
| gm, gds, gmbs | gate, output and body transconductance |
| cgg, cgs, cgd | gate capacitance, total and to source and drain |
| cdd | drain capacitance of the intrinsic device |
| vth, vdsat | threshold and saturation voltage |
| capbd, capbs | drain and source junctions of the leaf's diffusion, which cdd leaves out |

The operating-point capacitances leave out the gate overlaps, which are 0.47
fF per 2 um finger at each edge of an nfet_01v8 (at ss 125 C) and so more
than the intrinsic cgd in saturation. The deck therefore prints the overlap
parameters cgso, cgdo and cgbo of each length's bin with `showmod`, and the
table stores them (F/m) beside the sweep. `Table.overlap` gives them per
finger, and fT, cgg_total and the capacitance per width of the lookup count
them. id, gm, gds and cgg stay the operating-point values, which is what a
direct operating point prints.

### 1.4 Files

A table is a numpy archive named DEVICE_CORNER_wWIDTH.npz, for example
`nfet_01v8_tt_27c_w2p00.npz`, of about 16 MB. It contains the arrays below.

| Array | Shape | Contents |
|-------|-------|----------|
| l, vsb, vds, vgs | (9), (9), (73), (73) | axes, um and V |
| one per quantity | (L, VSB, VDS, VGS) | float32 values of section 1.3 |
| meta_device, meta_model, meta_corner, meta_process, meta_temp | text | device and corner |
| meta_kit, meta_w, meta_diffusion | text | kit, finger width and diffusion geometry |
| meta_ngspice | text | version that ran the deck (ngspice-45 here) |
| meta_deck | text | the whole deck as run |

A table is written under a temporary name and renamed when complete, so a
failed build never leaves a partial file. The deck and log of each run stay
in `build/gmid/run/NAME`, one folder per run, and the raw file is deleted
once read. A table is refused when it is missing, unreadable, lacks an array,
holds an array of the wrong shape or a value that is not finite, has an axis
that does not rise, names a device, corner or width other than its file
name, or was built for a kit that is not installed.

### 1.5 Building

The commands below build the tables. Each ngspice run is one thread and
works in its own folder, and the set runs in parallel by count.

| Command | Builds |
|---------|--------|
| `kahsettle gmid` | every (device, width) of the set at every corner, and the switch tables of every corner, with `--jobs N` runs at once (default the CPUs available) |
| `kahsettle gmid --device nfet_01v8 --corner tt_27c --w 2 --out DIR` | one table |
| `make tables` | `kahsettle gmid --out build/gmid`, rebuilt when kit.py, gmid.py, switch_tables.py or benches/gmid change |

`--kit` selects the kit under `$PDK_ROOT` (default sky130A). A kit that is not
installed, a device the kit lacks, an unknown corner and options given in
part all fail before any ngspice run starts. The command prints one line per
table written and the wall and CPU seconds of the whole build, which are
recorded in the Budget record, section 4.

## 2 Lookup

`Table.at(l, vgs, vds, vsb)` returns the quantities of one finger at a bias,
and `kahsettle lookup` prints them.

```
kahsettle lookup nfet_01v8 ss_125c --w 2 --l 0.5 --vgs 0.7625 --vds 0.5125 --vsb 0.25
```

The device may be given with or without the sky130_fd_pr__ prefix. The
printed lines are listed in the table below.

| Line | Unit | With |
|------|------|------|
| id_ua, gm_us, gds_us, cgg_ff, vth_mv | uA, uS, fF, mV | every lookup |
| vgs_mv | mV | `--gm-id` |
| id_per_um_ua | uA/um | `--gm-id` |
| gain | gm/gds | `--gm-id` |
| ft_ghz | gm/(2 pi cgg_total) in GHz | `--gm-id` |
| cgg_total_ff | cgg with the overlaps, fF | `--gm-id` |
| cgg_per_um_ff | cgg_total per width, fF/um | `--gm-id` |

### 2.1 Interpolation

Currents and conductances (id, gm, gds, gmbs) are interpolated in logarithm
and the capacitances and voltages in value. Along VGS each quantity is a
monotone cubic (pchip), and along VDS and VSB it is linear between the two
neighbouring grid lines. L is never interpolated, because the models are
binned, so a length that is not a table length is refused. A bias outside
the grid is refused as well, even by 0.1 mV.

### 2.2 gm/ID queries

`Table.from_gm_id(gm_id, l, vds, vsb)` and `kahsettle lookup --gm-id` sweep
VGS in 1 mV steps at the given L, VDS and VSB and return the bias at which
gm/ID equals the request, with the figures of that bias. Note that gm/ID of
pfet_01v8 is not monotone in VGS. It has a hump in moderate inversion,
between about 1e-8 and 1e-6 A/um, so one gm/ID can occur at up to three
biases. The highest VGS is taken, because it has the highest fT and needs
the smallest device for the current. A gm/ID above the peak of the sweep or
below its value at VGS = 1.8 V is refused with the reachable range.

### 2.3 Error against a direct operating point

The tables were compared with direct ngspice operating points by
`kahsettle gmid-compare --points 100` on 2026-12-21. It draws 100 bias points
per device with a fixed seed (VGS 0.3 to 1.8 V, VDS 0.05 to 1.8 V, VSB 0 to
0.8 V, the lengths in turn, none on a grid line), simulates the same points
at each of the five corners in one deck per corner (benches/gmid/points.sp.j2)
and gives the error of each lookup. The largest errors over the five corners
are given in the table below.

| Device | Points | Bias | id | gm | gds | cgg |
|--------|--------|------|----|----|-----|-----|
| nfet_01v8 | 485 | VDS >= 0.1 V | 0.48 % | 0.47 % | 1.24 % | 0.22 % |
| nfet_01v8 | 15 | VDS < 0.1 V | 2.13 % | 2.37 % | 5.77 % | 0.29 % |
| pfet_01v8 | 500 | VDS >= 0.1 V | 0.69 % | 0.68 % | 2.24 % | 0.20 % |

The rms errors over all points were about 0.24 % (nfet_01v8) and 0.15 %
(pfet_01v8) for id and gm and below 0.05 % for cgg. The largest errors come
from deep triode, where the current vanishes at VDS = 0 and its logarithm
bends too much for linear steps of 25 mV.

The tests take one point of each device between grid points on every axis
at ss_125c and compare the table, and the output of `kahsettle lookup`, with
an ngspice operating point of their own deck, within 2 % for id, gm and cgg
(tests/test_gmid.py). The errors at those points on 2026-12-21 are given in
the table below.

| Device | L | VGS | VDS | VSB | id | gm | cgg |
|--------|---|-----|-----|-----|----|----|-----|
| nfet_01v8 | 0.5 um | 0.7625 V | 0.5125 V | 0.25 V | -0.13 % | -0.20 % | -0.003 % |
| pfet_01v8 | 1.0 um | 1.1375 V | 0.6125 V | 0.15 V | -0.08 % | -0.08 % | -0.006 % |

## 3 Switch tables

One ngspice deck per corner gives the switch tables for both supplies
(1.62 V and 1.8 V). The level is swept from 0 V to VDD on a 10 mV grid. Each
switch is one finger with its source on the level and its drain 1 mV above
it, and the resistance is that drop over the current, read at both terminals
and averaged so that junction leakage cancels. The kit's source and drain
resistance (rsh times nrd, with nrd = 0.14/w) lies outside gds, so the table
gives the resistance between the terminals and never 1/gds, which reads 9 %
to 22 % low across the corners (about 14 % at tt 27 C and ss -40 C). The
devices are listed in the table below. The code is kahsettle/switch_tables.py
and the deck is benches/gmid/switch.sp.j2.

| Switch | Device | Finger W/L (um) | Gate | Body |
|--------|--------|-----------------|------|------|
| boot | nfet_01v8 | 4 / 0.15 | level + 1.0, 0.95 or 0.9 VDD | 0 V |
| nlvt | nfet_01v8_lvt | 4 / 0.35 | VDD | 0 V |
| plvt | pfet_01v8_lvt | 4 / 0.35 | 0 V | VDD |

A switch of n fingers takes n times the conductance of one finger, and a
transmission gate the sum of its NMOS and PMOS conductances. The resistance
is interpolated by pchip in level and linearly in boost, and agrees with a
direct operating point between grid points within 0.2 % (tests of
tests/test_switch_tables.py). The junction capacitances capbd and capbs are
given per finger for the one-finger diffusion of section 1.2. At ss, 1.62 V, a
boot finger reads 220 ohm to 231 ohm at -40 C and 337 ohm to 351 ohm at 125 C
for levels from 0.87 V to 1.3 V, against 220 ohm to 350 ohm in the plan. An
LVT PMOS finger at 1.3 V reads 1656 ohm at -40 C and 2033 ohm at 125 C,
against 1.7 kOhm to 2.0 kOhm in the plan, and an LVT NMOS finger at 0.87 V
reads 8275 ohm and 4895 ohm, against 4.9 kOhm to 8.3 kOhm. Other finger
widths, multi-finger devices with shared diffusion, boost levels outside 0.9
to 1.0 VDD and the bootstrap circuit itself (its charge injection and clock
feedthrough) are not covered.

## 4 Figures

The figures below were made by `kahsettle gmid --plot` on 2026-12-21 from
the tables that `make tables` built on the same day with sky130A and
ngspice-45. The command reads the tables in `build/gmid` (`--tables DIR`),
writes the PNG files into docs/figures/gmid (`--out DIR`) and never builds a
table, so it fails when one is missing. Each figure shows L = 0.18, 0.5 and
1.0 um at VDS = 0.6 V and VSB = 0, with one curve per corner and the current
density from 1e-10 A/um upwards.

gm/ID against current density ID/W. At L = 0.5 and 1.0 um the ss and ff
curves of one temperature fall on each other, because gm/ID against current
density hardly depends on the threshold.

![gm/ID against current density, nfet_01v8](figures/gmid/nfet_01v8_density.png)

![gm/ID against current density, pfet_01v8](figures/gmid/pfet_01v8_density.png)

Transit frequency fT = gm/(2 pi cgg_total) against gm/ID, with the overlaps in cgg_total.

![fT against gm/ID, nfet_01v8](figures/gmid/nfet_01v8_ft.png)

![fT against gm/ID, pfet_01v8](figures/gmid/pfet_01v8_ft.png)

Intrinsic gain gm/gds against gm/ID.

![intrinsic gain against gm/ID, nfet_01v8](figures/gmid/nfet_01v8_gain.png)

![intrinsic gain against gm/ID, pfet_01v8](figures/gmid/pfet_01v8_gain.png)

Switch resistance against level at 1.62 V, drawn by `switch_tables.plot` in
the same run.

![switch resistance against level](figures/gmid/switch_resistance.png)

The PNG files carry no time stamp, so a second run on the same tables and
the same matplotlib gives the same bytes.

## 5 Coverage

The tables cover the nominal devices of the design set at the five corners
of section 1.1, with the grid of section 1.2. They do not cover the cases
below, which must be simulated.

| Case | Reason |
|------|--------|
| other finger widths | one width per device, because the models are binned by width and a table is never scaled to another |
| other lengths | no length interpolation, for the same reason |
| nf > 1, shared diffusion | every instance is one finger with the diffusion of section 1.2 |
| mismatch | the tables use the corner sections, never the `_mm` sections |
| noise | no noise quantity is saved |
| other temperatures | only the five corners, with no sf or fs corner and no tt at -40 C or 125 C |
| supply | not an axis, because a device sees only its terminal voltages, so each supply of sign-off is a bias inside the grid |
| VSB above 0.8 V, any voltage above 1.8 V | outside the grid and refused |
| LVT devices | tables can be built with `--device`, but none is in the design set |
| layout effects | no well proximity or diffusion-length stress and no wiring parasitics |

The OTA model that reads these tables, its hand sizing and its comparison
with ngspice are described in OTA model, sections 1 to 4.
