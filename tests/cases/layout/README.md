# Layout checker cases

make_cases.tcl wrote every .mag and .ext file in this folder and this README.
We rerun it after changing it (`tclsh tests/cases/layout/make_cases.tcl`) and commit its output.
Units are internal units of 5 nm. Unit gates are 100 by 1000 units at a pitch of 400.

| File | Content |
|---|---|
| good | ABBA row with tied dummies in a closed p ring |
| aabb | AABB row, centroids apart |
| ring_gap | right side of the ring broken for 100 units |
| ring_corner | bottom and right sides touch only at a corner |
| ring_alone | closed ring, no devices |
| ring_alone_open | ring with a gap in the top side, no devices |
| shift_x9 | one A unit moved 9 units in x, 5.625 nm |
| shift_x8 | one A unit moved 8 units in x, 5.000 nm |
| shift_x8_y9 | one A unit moved 8 in x and 9 in y |
| shift_x9_y8 | one A unit moved 9 in x and 8 in y |
| shift_x8_y8 | one A unit moved 8 in x and 8 in y, both at the limit |
| triple_first | A up 0.625, B down 0.5 units, worst pair A-B |
| triple_last | B up 0.625, C down 0.5 units, worst pair B-C |
| no_left_dummy | row ABBAD |
| no_right_dummy | row DABBA |
| long_dummy | left dummy 120 units long, units 100 |
| short_row | row of two tied dummies |
| hand | A centroid worked by hand in layout.test |
| good_no_end.mag | good.mag without its last three lines |
| good_garbled.mag | one rect line with a letter in a number |
| good_magscale.mag | magscale 1 1 |
| good_no_magscale.mag | no magscale line, coordinates left at 5 nm |
| good_lambda.mag | good.mag as Magic writes it in lambda, no magscale line |
| good_lost_devices.ext | good.ext without its last two device lines |
| good_cut_line.ext | good.ext cut in the middle of its last line |
| good_cut_field.ext | last device line cut after its gate net, newline kept |
| good_scale.ext | scale 1000 1 1 |
| good_unknown.ext | a line of an unknown kind |
