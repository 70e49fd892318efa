# Network layout: first DRC and the bias-cell row

The first drawing matched in LVS but failed DRC, and its row was not measured.

| Failure | Cause | Fix |
|---|---|---|
| licon.3, ct.1, licon.1, mcon.1 on every tap contact | contact corners computed in floating point landed off the 5 nm grid, so cuts came out just under 0.17 um wide | every shape is snapped to the grid, and a cut is drawn from its snapped corner with its exact size |
| met3.4 (via2 enclosure) at the gate-node risers | the met3 of those risers stopped at the via centres | one helper draws a riser with its met3 reaching past every via it carries |
| LU.3 (p-diff more than 15 um from an n-tap), with a 50/8 two-finger input | the input's only well tap was on one side | a tap on both sides of each follower input |
| flat_offset not measured | the first bench used the bias cell, which has no layout, and signoff does not judge a row whose cell is undrawn | `benches/network_flat.sp` feeds vsfb and vsatb through the same kit diodes directly |

The first three were seen in `signoff run signoff/network.toml` (the last one with the follower
sizes changed in a scratch copy). The same run now passes DRC at the present sizes.
