# Bootstrap circuits

## 1 Circuit

Each of the eight switches of the `switches` cell (S1 to S4 on both sides) is
an nfet_01v8 whose gate is driven by a bootstrap circuit of its own. While the
switch's phase is high, the circuit holds the gate about 0.95 VDD above the
switch's level L on a boost capacitor, so the on-resistance does not follow the
signal. While the phase is low, the gate is held at vss and the capacitor is
recharged from vdd. The level is vcmi for S1 and S2, so their boost capacitors
never draw charge from the Cs top plate or the summing node (DR22). It is the
input (vip, vin) for S3 and the DAC level (vdacp, vdacn) for S4. The gate of
each switch is also a port of the cell (bs1p to bs4n), where the held-phase
benches hold it at its level plus the measured drive (DR21).

The devices of one circuit are listed in the table below. T is the top of the
boost capacitor, B its bottom, G the boosted gate, X the gate of Mp and Y the
midpoint of the discharge path. ph is the switch's phase and phb its
complement.

| Role | Device | Drain | Gate | Source | Bulk | Function |
|------|--------|-------|------|--------|------|----------|
| Mc  | pfet_01v8 | vdd | G   | T   | T   | charges T to vdd while G is low |
| Mp  | pfet_01v8 | G   | X   | T   | T   | passes T to G while on |
| My  | pfet_01v8 | X   | ph  | vdd | T   | pulls X to vdd while off |
| Mxp | pfet_01v8 | X   | phb | B   | T   | joins X to B while on, high levels |
| Mb  | nfet_01v8 | B   | phb | vss | vss | grounds B while off |
| Mi  | nfet_01v8 | L   | G   | B   | vss | puts the level on B while on |
| Mxn | nfet_01v8 | X   | ph  | B   | vss | joins X to B while on, low levels |
| Mg1 | nfet_01v8 | G   | X   | Y   | vss | discharges G while off |
| Mg2 | nfet_01v8 | Y   | phb | vss | vss | discharge path to vss while off |
| Mg3 | nfet_01v8 | Y   | G   | B   | vss | clamps Y to B while on |
| Cb  | nfet_01v8 | B   | T   | B   | vss | boost capacitor |

The PMOS share one well tied to T. X is joined to B by a complementary
pair on the clocks rather than by an nfet on G. With an nfet on G, My fights
that device at every turn-off until G falls, and in a hand deck of the same
circuit (run outside the project on 2026-12-22) this doubled the vdd current
and latched the gate on at ss, 1.62 V, -40 C when My was at most four times
its width.

## 2 Sizes

The sizes come from design/ota.toml [bootstrap] and are listed in the table
below as unit counts per circuit. The NMOS and PMOS unit is 1/0.15 um, and the
capacitor unit is an nfet_01v8 of 4/2 um.

| Switch | Switch fingers (4/0.15 um) | Cb | Mc | Mp | My | Mxp | Mb | Mi | Mxn | Mg1 | Mg2 | Mg3 |
|--------|----|----|---|---|---|---|----|---|---|---|---|---|
| S1 | 2 | 13 | 2 | 3 | 1 | 1 | 2 | 1 | 1 | 1 | 1 | 3 |
| S2 | 4 | 26 | 4 | 8 | 1 | 1 | 6 | 3 | 1 | 2 | 1 | 4 |
| S3 | 4 | 22 | 4 | 8 | 1 | 1 | 6 | 3 | 1 | 2 | 1 | 4 |
| S4 | 3 | 17 | 4 | 6 | 1 | 1 | 4 | 2 | 1 | 2 | 1 | 3 |

## 3 Testbench

benches/bootstrap.sp runs the `switches` cell with 0.5 pF of Cs on each side,
sump and sumn held at vcmi, and the eight phases as ideal pulses of 0.1 ns
edges at 50 MHz. The input and the DAC level step through vcm - 0.25 V, vcm and
vcm + 0.25 V, two periods each, in opposite directions, so S3 and S4 close onto
a plate at the opposite full scale in the first and last pair. The held
gate-source voltage of each switch is read 0.1 ns before its phase falls, in
the second period at each level and on both sides, and the least of the six
reads is printed. The source is the terminal the netlist names (vcmi, the top
plate, the bottom plate and the DAC level for S1 to S4). The vdd current is the
mean over the last period. Only the bootstraps draw from vdd, so the figure
covers all eight circuits.

`kahsettle bootstrap` runs the bench at the five table corners and writes the
least Vgs/VDD of each switch over the corners into benches/boost.inc, which the
held-phase benches include. A run whose log lacks a figure, holds an unreadable
figure or a failed measure, ran at another supply than the corner's, or holds
a ratio outside 0.5 to 1.0 stops the command.

## 4 Measured drive and current

The figures below come from `kahsettle bootstrap` run on 2026-12-22 on
build/spice/switches.spice (sha256 680e11042b0034b5). Each Vgs is the least of
both sides and every level, as a fraction of VDD. The current is the whole
cell's, and the last column is its mean per bootstrap circuit.

| Corner | S1 | S2 | S3 | S4 | idd (uA) | per circuit (uA) |
|--------|----|----|----|----|----------|------------------|
| tt, 1.8 V, 27 C     | 0.9591 | 0.9597 | 0.9593 | 0.9584 | 33.69 | 4.21 |
| ss, 1.62 V, 125 C   | 0.9632 | 0.9643 | 0.9627 | 0.9617 | 30.34 | 3.79 |
| ss, 1.62 V, -40 C   | 0.9522 | 0.9531 | 0.9549 | 0.9541 | 28.81 | 3.60 |
| ff, 1.62 V, -40 C   | 0.9517 | 0.9524 | 0.9540 | 0.9532 | 29.42 | 3.68 |
| ff, 1.62 V, 125 C   | 0.9619 | 0.9624 | 0.9611 | 0.9599 | 34.66 | 4.33 |

benches/boost.inc therefore holds 0.9517, 0.9524, 0.9540 and 0.9532 for S1 to
S4, all at ff, 1.62 V, -40 C. The whole cell draws 29 to 35 uA from vdd, close
to the 4 uA per switch that the OTA model counts. A hand deck of the same
circuit with one vdd source per circuit (run outside the project on
2026-12-22) gave 2.3 to 5.3 uA per circuit, the least for S1.

The S1 and S2 circuits also draw their bottom-plate charge from vcmi at every
turn-on. A run of the whole cell at the five table corners with an earlier
sizing of the capacitors (S1 to S4 at 10, 26, 28 and 22 units, run outside the
project on 2026-12-22) drew 113 to 124 uA from vcmi. The present sizes draw more
than this from vcmi, in pulses at the rise of each phase.

## 5 Stress

The largest gate-source, gate-drain and drain-source voltage of each device
over the transient, edges included, was taken from the hand deck at the five
table corners with an earlier sizing (S1 to S4 capacitors of 10, 26, 28 and 22
units), and is listed in the table below as a fraction of VDD. With the sizes
of section 2 the same deck read at most 1.16, again on Mg1 and Mg3 of S1 at
ss, 1.62 V, -40 C at turn-off. The gate-to-bulk voltage of the switch and of Cb is not
counted. Every device except Cb and Mb exceeds VDD for a short time, so the
stress row (at most 1.0) cannot hold while these figures stand.

| Device | Largest | Where |
|--------|---------|-------|
| Mg1 (drain-source), Mg3 (gate-drain) | 1.193 | S1 at ss, 1.62 V, -40 C, 0.2 ns after p1 falls |
| Mi (gate-source) | 1.152 | S2 at ss, 1.62 V, -40 C, 0.2 ns after p2 falls |
| switch (gate-drain) | 1.140 | S1 at ff, 1.62 V, -40 C, in p2 before S2 has closed |
| Mp (drain-source), Mc (gate-source) | 1.124 | S1 at ss, 1.62 V, -40 C, 0.1 ns after p1 rises |
| Mxn, Mxp (drain-source) | 1.047 | S1 at ss, 1.62 V, -40 C, as p1 rises |
| My (gate-drain) | 1.014 | S1 at ss, 1.62 V, -40 C, as p1 rises |
| Mg2 (gate-drain) | 1.012 | S2 at ff, 1.62 V, -40 C, 0.6 ns after p2 falls |
| Cb, Mb | 1.000 | steady state |

At turn-off B and Y fall with the phase, while G, cut off from T once My has
raised X, waits for Mg1 to discharge it. Mg1 and Mg3 then see more than VDD
for 0.10 to 0.19 ns at every turn-off. At turn-on the falling phb couples Y, and
through Mg1 also G, about 0.2 V below vss before Mp connects G to T. The switch
figure comes from the testbench's ideal summing-node sources: the bottom plate
moves 0.5 V when S4 closes, and the top plate follows until S2 has closed.
