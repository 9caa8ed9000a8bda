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
| count_4a_8b | rows BBBB, AAAA, BBBB, four A units against eight B |
| count_8a_4b | rows AAAA, BBBB, AAAA, eight A units against four B |
| floating_drains | four A units of 16 with their drains on a floating net DF, symmetric |
| one_short_b | one B unit of eight with its drain on DF |
| narrow_a | A units 100 by 400, B units 100 by 1000, gate centres kept |
| narrow_b | B units 100 by 400, A units 100 by 1000, gate centres kept |
| short_a | A units 24 by 1000 (0.12 um), B units 100 by 1000 |
| wide_b_by_one | B units 100 by 1001, one grid step wider than A |
| rows_3um_1um | three rows of B A B, A one unit of 100 by 600, B two of 100 by 200 |
| bridge | row DABXBAD, X with its drain on DA and its source on DB |
| gate_swapped | row DABBAABBAD, the second A unit with its gate on GB |
| gate_mostly_swapped | row DABBAABBAD, three of the four A units with their gates on GB |
| cascode_good | row DABBAABBAD, A and B units sharing the gate G |
| diode_ends | both row ends diode-connected on DA |
| ga_ends | both row ends with gate and one diffusion on GA, the other on B |
| mirror_no_dummies | mirror row ROOR, no dummies, the ends are the diode-connected reference |
| dummies_on_da | both dummies off, each with one diffusion on DA |
| dummy_away | left dummy 1000 units (5 um) from its row |
| gap_middle | gap of 240 units (1.2 um) in the middle of the row |
| dead_unit | one A unit of eight with its gate on the bulk B, so it carries no current |
| dummy_far_1 | left dummy one grid step (5 nm) beyond the pitch, at the limit |
| dummy_far_2 | left dummy two grid steps beyond the pitch |
| dummy_near_2 | left dummy two grid steps inside the pitch |
| dummy_source_s | right dummy off with its second diffusion on the source S |
| dummy_on_ga | left dummy with its gate and both diffusions on the input GA |
| dummy_off_s | dummies with the gate on B and both diffusions on S |
| square | row DABBAD of square 1000 by 1000 gates at a pitch of 1400 |
| two_blocks | row DABBAD and, on the same gate centre line, a row DCEECD of 100 by 400 units |
| hand | A centroid worked by hand in layout.test |
| res_good | rppd row DABBAABBAD, A and B four units in series each, claim DABBAABBAD |
| res_swapped | rppd row DBABAABBAD, the first A and B swapped, claim DABBAABBAD |
| res_mirrored | rppd row DBAABBAABD, centroids still together, claim DABBAABBAD |
| res_no_claim | res_good without its pattern property |
| res_claim_garbled | res_good claiming DAB?AABBAD |
| res_claim_letter | res_good claiming DACBAABBAD, C named nowhere |
| res_claim_short | res_good claiming DABBAABBA, one dummy short |
| res_joined | second unit of B ends on the inner net An1 of A, joining the chains |
| res_shorted_unit | third A unit with both ends on An2, shorted in metal |
| res_dummy_open | left dummy with one end on B and the other on its body net |
| res_dummy_floating | left dummy with both ends on DF, joined to each other and to nothing else |
| res_long_b | one B unit 820 long against 800, centre kept |
| res_two_rows | rows DABBAD and DBAABD above it, each member one chain of four units through both rows |
| cap_good | cap_cmim 4 by 4 core ABBA/BAAB/ABBA/BAAB in a ring of dummies |
| cap_ring_top | cap_good without the top row of dummies |
| cap_ring_left | cap_good without the left column of dummies |
| cap_swapped | second row DBABAD, one A and one B swapped |
| cap_dummy_on_ta | corner dummy with its top plate on TA |
| cap_bridge | one A unit with its bottom plate on BB |
| cap_unring | cap_good without a tap ring |
| cap_claimed | cap_good with its pattern claimed |
| cap_corner_missing | cap_good without its top right dummy, the claim DDDDDD/.../DDDDD to match |
| cap_corner_missing_first | cap_good without its bottom left dummy, the claim DDDDD/.../DDDDDD to match |
| mirror_good | mirror rows TTTTTTT, TTTRTTT, TTTTTTT with dummies, 1 reference unit and 20 outputs |
| mirror_moved | middle row DTTRTTTTD, one output unit moved from its left side to its right end |
| mirror_19 | mirror rows TTTTTTT, TTTRTTT, TTTTTTT with the centre unit of the top row a dummy |
| mirror_two_refs | rows TTTTTTT, TTRRRTT, TTTTTTT, three reference units and 18 outputs, 1:6 |
| mirror_twin | rows TTTRTTT and TTTRTTT, 2 reference units and 12 outputs, 1:6 |
| mirror_reference_on_s | mirror_twin with the lower reference gated by S, its drain still on G, so 12:1 |
| mirror_output_diode | mirror_twin with one output unit gated by its drain DA |
| tg_good | transmission gate, NMOS in a p ring, PMOS above in an n ring |
| tg_swapped | transmission gate with the p ring around the PMOS and the n ring around the NMOS |
| tg_nmos_only | tg_good without its PMOS devices, both rings kept |
| tg_dummy_on_a | tg_good with the right NMOS dummy gated by B and its first diffusion on A |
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
| good_shorted.ext | DA and DB joined by an equiv line |
| good_cut_value.ext | last field of the last line cut from 68000,2136 to 68000,21, newline kept |
| good_perimeter_521.ext | last perimeter 521, its square just under four times the area |
| good_perimeter_522.ext | last perimeter 522, its square just over four times the area |
| good_narrow.ext | every device given w 400 while the .mag draws 1000 |
| good_w_1001.ext | one A unit given w 1001 while the .mag draws 1000 |
| hand_area.ext | L-shaped gate given w 1000 while its area is 120000 |
| good_no_timestamp.mag | good.mag without its timestamp line |
| good_bad_timestamp.ext | timestamp with a letter in it |
| good_bad_attributes.ext | last area and perimeter joined by x instead of a comma |
| good_bad_nf.ext | first device given nf=0 |
| good_nf2.ext | A units given nf=2, B units none |
| good_stale.ext | timestamp one second later than the .mag |
| res_cut_line.ext | last rppd line cut after its body net, newline kept |
| cap_cut_line.ext | last cap_cmim line without its bottom plate area, newline kept |
| cap_wide.ext | every cap_cmim given w 1200 while the .mag draws 1000 |
| res_rhigh.ext | first rppd line renamed rhigh |
| rotated.mag | good.mag turned by 90 degrees |
| rotated.ext | good.ext turned by 90 degrees |
| square_no_diffusion.mag | square.mag without its ndiff |
| square_turned.mag | square.mag turned by 90 degrees |
| square_turned.ext | square.ext turned by 90 degrees |
| res_turned.mag | res_good.mag turned by 90 degrees |
| res_turned.ext | res_good.ext turned by 90 degrees |
