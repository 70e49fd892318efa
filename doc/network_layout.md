# Network layout

The network with its followers is drawn by `layout/network.py`, which writes
`build/gds/network.gds` (cell `network`). The devices come from Magic's own SKY130 device
generators, which the script runs headless into `build/layout/`. The script then places them,
draws the wells, taps, rails and wiring with gdstk, and labels every port on met2 in the top cell.
Device sizes are the constants at the top of the script and must match `spice/network.spice`.
A change of the follower input or load W, L or nf there only needs the same change in those
constants, because the pitch and the rows follow the device cells.

![Network layout](network_layout.png)

The picture is written by the script itself (`python3 layout/network.py --png doc/network_layout.png`).

## Floorplan

The row is 16 pixel slices at one pitch, all in the same orientation, with no mirroring between
neighbours. From bottom to top the rows are:

| Row | Contents | Well |
|---|---|---|
| VSS rail | p-tap strip with the met2 VSS rail over it | substrate |
| sinks | the two Mbias nMOS of each raw-side dummy, then the two of each element (gate vsatb) | substrate |
| element pMOS | per slice the dummy's M1 and M2 under the raw follower, and between slices i and i+1 the element in the order M1, xdma, xdmb, M2 | one VDD n-well strip with its n-tap |
| follower inputs | raw and network follower inputs of each slice side by side, each with an n-tap on its source on either side | own n-well per input |
| follower loads | raw and network loads (gate vsfb) above their inputs | VDD n-well strip with the VDD rail |

The input's taps are on both sides because a long input (l = 8 and more) would otherwise put
its far edge past Magic's 15 um latch-up distance (LU.3) from the tap.

The end half-elements sit where element -1 and element 15 would be, so both ends of the smoothed
row see the same element pMOS and sink as the inner nodes. MDM's two copies are at the centre of
each element, so a gradient along the row moves M1 and M2 alike.

Each device keeps the met1 that Magic drew on its source, drain and gate contacts. The wiring
runs along the rows on met2 tracks, which drop a via onto the strips of their own net and pass
over the others, and vertical met3 risers join the rows. For example raw_i is one met3 riser
beside the raw follower, with a via onto the input's source track, the load's drain track and
the dummy's source track.

## Results

| Figure | Value | Run |
|---|---|---|
| area | 74917 um2 (1219.85 x 61.41 um) | `signoff run signoff/network.toml` in the clean-clone CI run (network.area_um2), and the script's own printout |
| DRC, KLayout deck and Magic | 0 errors | same run |
| LVS | circuits match uniquely | same run |
| planted layout fault | caught by LVS | same run (faults check) |

The row on the network alone is the flat-field offset, the largest raw minus smoothed over the
16 pixels in three flat fields 100 mV apart around the regulated level (`benches/network_flat.sp`).
Its limit is 0.3 mV, as in the architecture's budget.

| flat_offset (mV) | tt | slow | fast |
|---|---|---|---|
| extracted layout, `signoff run signoff/network.toml` in the clean-clone CI run | 2.7e-6 | 1.2e-6 | 1.3e-4 |

The bench feeds the network's bias lines through the same kit diodes as the bias cell (a 12/8
pfet_01v8 for vsfb and a 2/8 nfet_01v8 for vsatb), because the bias cell has no layout and would
leave the row unmeasured.

## Planted fault

`tests/faults/layout_element_contact.patch` leaves out the via from each element's M2 source to
its b track, a contact a layout designer can easily forget. M2 then floats on that side, and LVS
must report the mismatch.

## Not covered

- The elements and dummies share one VDD n-well strip rather than one well per element. Every
  one of them has its body on VDD in the schematic, so the circuit is the same.
- Mismatch is simulated on the extraction only through the channel's benches in
  `signoff/ocore.toml` (placement and its margin row), not by the network's own row.
