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

The `legend` section gives one line per letter with the device, the size
group of `design/ota.toml` and a net for every terminal (`d g s b` for a
transistor, `top bot` for a MIM capacitor). Only sky130_fd_pr__nfet_01v8,
sky130_fd_pr__pfet_01v8 and sky130_fd_pr__cap_mim_m3_1 are accepted. A letter
whose terminals are all on one net is a dummy. The `map` section follows.

The reader refuses an unknown letter, a ragged row, a net that is not declared,
a terminal without a net, a device outside the allowed set, a kit that is not
installed, and a unit count that differs from the count stated in the size
group (`fingers` or `units`). `kahsettle check-maps` also checks that every
device other than a dummy has its centroid at the centre of the array.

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
