# Tile maps

## 1 Format

A tile map describes one cell as rows of letters, one letter a unit. The
first text row is the top row of the layout. A `#` starts a comment. The
header keys are listed in the table below.

| Key | Meaning |
|-----|---------|
| `cell NAME` | cell name of the layout and the schematic |
| `style mos` or `style mim` | transistor array or MIM capacitor array |
| `kit NAME` | kit under `$PDK_ROOT` (sky130A) |
| `ports NET ...` | ports in schematic order, each labelled on its trunk |
| `nets NET ...` | internal nets, optional |
| `ring ptap NET`, `ring ntap NET` | guard rings from the inside out, MOS arrays only |
| `order NET ...` | order of the buses and trunks, optional |
| `centroid LETTER ...` | letters held to the centre of the array, optional (default every letter but the dummies) |

The `legend` section gives one line per letter with the device, the size
group of `design/ota.toml` and a net for every terminal (`d g s b` for a
transistor, `top bot` for a MIM capacitor). A size group inside a table is
named with a dot, so `bias.reference` is the `reference` entry of `[bias]`
and `switches.s1` the `s1` entry of `[switches]`. A letter whose terminals are
all on one net is a dummy. The `map` section follows.

The devices below are accepted.

| Device | Cells |
|--------|-------|
| sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__cap_mim_m3_1 | every cell |
| sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8_lvt | `swarray`, `cmfbn` and `cmfbp` only |

The reader refuses an unknown letter, a ragged row, a net that is not declared,
a terminal without a net, a device outside the table above, a device other
than the one its size group states (`device`), a kit that is not installed,
and a unit count that differs from the count stated in the size group
(`fingers` or `units`). `kahsettle check-maps` also checks that every letter
the map holds to the centroid (every device other than a dummy, unless a
`centroid` line names fewer) has its centroid at the centre of the array.

## 2 MOS arrays

Every unit is one finger with its gate contact below the diffusion. Source
and drain buses run on metal 2 across the fingers, where the metal-1 stripes
meet them through vias, so the finger width sets how many buses a row can
take (one for each 0.5 um, less 0.32 um). Gate buses run on metal 2 below
each row and the gate contacts drop to them on metal 1. A dummy has its gate,
source and drain joined on metal 1 and drops to its own bus. The implant is
drawn as one strip over each row, because unit implants sit closer than
nsdm.1 allows. The guard rings are closed rings of tap tiles, and each ring is
tied at its lower left corner to the trunk of its net. Trunks run on metal 3
at the left.

## 3 MIM arrays

Each unit brings both plates out on metal 4 (the kit generator places the
bottom-plate contact at the right of the plate). Every row has a channel below
it, where metal-4 tabs drop from the plates to horizontal metal-3 tracks.
The top-plate tracks lie nearest the units, the dummy net next and the
bottom-plate tracks farthest, so that no top-plate track runs beside a
bottom-plate track. Each channel is as deep as its own row needs, and rows
with equal track counts keep equal pitch, so the matched rows stay evenly
spaced. Because the map check counts tiles, the placer checks the centroids
again on the placed units and refuses a map whose row spacing moves one
capacitor off the centroid of another. Tracks keep 1.5 um from every plate, because metal 3 must
stay 1.34 um from the plate of another net (capm.11). Trunks run on metal 4 at
the left.

## 4 Generated maps

The maps of the OTA arrays, the switches, the CMFB gates and the bootstrap
circuits are written by `kahsettle maps` from `design/ota.toml`, and `make`
runs it whenever the sizing changes, so a new sizing reaches every netlist
through `make` alone. Each generated map says so in its banner and must not be
edited by hand. `design/caps.tiles` and `design/cmfbcap.tiles` are drawn by
hand. The arrays are listed in the table below.

| Map | Groups | Letters | Rings |
|-----|--------|---------|-------|
| `pair` | pair | A and B per side | ptap vss, ntap vdd |
| `tailstack` | tail, tail_cascode, replica.tail, replica.tail_cascode | one each, total fingers | ptap vss |
| `pstack` | psource, pcascode, replica.psource, replica.pcascode | A and B, C and D per side, one each for the replica | ntap vdd |
| `nstack` | ncascode, sink, replica.ncascode, replica.sink | A and B, C and D per side, one each for the replica | ptap vss |
| `nbias` | bias.reference, bias.pbias_sink, bias.pcbias_sink, bias.ncbias, bias.tcbias | one each, total fingers | ptap vss |
| `pbias` | bias.pbias, bias.pcbias, bias.ncbias_source, bias.tcbias_source | one each, total fingers | ntap vdd |
| `swarray` | switches.s1 to switches.s4 | two per switch, one per side | ptap vss |
| `cmfbn`, `cmfbp` | cmfb.switch_n or cmfb.switch_p, cmfb.dummy_n or cmfb.dummy_p | two per gate, one per side | ptap vss or ntap vdd |
| `boot1n` to `boot4n` | bootstrap.nmos, bootstrap.cap | one per device of the circuit | ptap vss |
| `boot1p` to `boot4p` | bootstrap.pmos | one per device of the circuit | ntap top |

The fingers of an output-branch group and of a switch are per side, and those
of the tail and bias groups are the total. The bootstrap size groups give only
the unit size, and each device takes its count from its own key of
`[bootstrap]` (`bootstrap.s2.mi` is the finger count of Mi in the bootstrap of
S2). The PMOS devices of a bootstrap sit in a well tied to the top of its
boost capacitor, which rises a level above vdd while the switch is on, so
their ring and their dummies are on `top`. The replica units sit in the arrays
of the devices they copy, inside the same rings. Every array holds one device type,
and each size is its own leaf. A row holds units of one size only, with a
dummy of that size at each end. Groups of the stacks start on rows of their
own, while the bias groups and the switches share rows.

Every map is symmetric under a half turn about its centre. A letter placed on
a cell and on the cell opposite it has its centroid at the centre, and the two
sides of a matched group are laid as half-blocks (A B above, B A below), which
gives the crossed rows of the pair. An odd count needs a centre row, so an odd
output-branch or switch group places three units per side on it at offsets
-(b+c), b, c and b+c, -b, -c, and one odd single group takes the centre tile.
Only one size can own the centre row. A letter that still cannot be centred
(a single finger per side, or an odd count of the second size) is left out of
the `centroid` line, and its map names it in a comment. For 16 fingers per
side the generated pair equals the hand-drawn map of two rows, and any even
count keeps two rows. An odd count per side adds a centre row.

Only `pair` and `caps` are placed. The other maps are read, netlisted and
checked for their centroid. The generator does not count the source and drain
buses of a row, which the placer checks against the finger width.

## 5 Floor plans

A composite cell is described by `design/CELL.floor`. Its header names the
cell, its ports in schematic order and its internal nets, and the
`instances` section gives one line per instance. A line starting with `+`
continues the line above it.

```
cell   ota
ports  sump sumn outp outn cmc cmref ibias vdd vss
nets   fp fn tail middle lowp lown vbp vbpc vbnc vbnct foldr middler lowr

instances
pair    pair       1  1  R0  gp=sump gn=sumn dp=fp dn=fn tail=tail vss=vss vdd=vdd
```

An instance line gives the instance name, the subcell, the grid row and column
(counted from 0 at the lower left), the orientation (R0, R180, MX or MY) and a
PORT=NET join for every port of the subcell. The subcell is the map or floor
plan of that name beside the file. Placement is only checked today, and the
layout assembler will use it.

The reader refuses an unknown subcell, a subcell port left unjoined or joined
twice, a port the subcell does not have, a net that is not declared, a port
or net of the cell that no instance uses, a duplicate instance name, two
instances in one grid place, a cell that contains itself and a garbled line.
`kahsettle spice design/CELL.floor --out build/spice/CELL.spice` writes the
composite subcircuit with one instance line per subcell (named x and the
instance name, without m), preceded by every subcircuit below it, each exactly
once, because a testbench includes the top cell's file alone. The file is
flattened and compared with the floor plan and its maps before it replaces the
last one, device by device and net by net.

The units of one letter are written as one MOS line with `m=N mult=N`. ngspice
copies the kit's model for every instance and looks each copy up by name, so
its set-up time grows with the square of the instance count: the integrator
took 37 s before any analysis with one line per finger and takes about 1 s
with one line per letter. `mult` beside `m` gives the line the kit's mismatch
of N fingers. The check reads m and mult of each line and refuses a line
where they differ, and a subcircuit instance of the project's own cells
carries no parameter at all. LVS of the placed `pair` and `caps` matches the
merged lines against the extracted fingers.

Every MOS device line carries the drain and source area and perimeter of one
finger with 0.29 um of diffusion beside the gate (ad = as = 0.29 um x w,
pd = ps = 2 (w + 0.29 um)), the same values the gm/ID and switch tables were
built with. Without them the kit's models take no junction, and the schematic
read the loop crossover about 5 % high.
