# Loop bench cases

Stand-ins for the cell `ota` that loop.test runs through the loop bench at tt.
The deck includes `tests/cases/integrator/network.sp` as signoff does, so the kit's R_IN, C_INT, C_INT switches and input short sit around each stand-in.
Each file wraps the ideal op-amp of `ideal_ota.sp` in a subcircuit `ota` with the cell's ports, and names its inner nets N1P, N1N and VREP as the schematic does.

The ideal op-amp holds controlled sources, resistors and capacitors only.
A transconductance of 1 mS drives a node of 1 mS/A0 and the capacitance that puts the first pole at fp1, and a unity-gain stage of 1 kOhm adds the second pole at fp2.
The outputs follow that stage with zero output impedance (output_1k.sp adds 1 kOhm), half each way, about VOCM (plus `output_cm`), and the first-stage outputs sit about VREP (plus `first_cm`), which is 0.55 V below VDD.

## What the bench does

- It prints op_diff_mv and the output and first-stage common mode, and goes on. A planted operating-point error reads back and the margins still print.
- It reads each margin at the last downward 0 dB crossing from 1 MHz to 10 GHz. A loop that does not fall through 0 dB there gets margin 0, which fails the 50 deg phase_margin row, and a line that names the configuration.
- In reset the input short joins the inputs. Each input then sees its output through the 111 Ohm switch and a virtual ground through half the short, so the feedback factor is about 0.33 where it was about 0.95, and the reset loop crosses at about a third of the product.

## Cases

| File | Model | Expected by hand |
|---|---|---|
| two_pole.sp | 80 dB, 100 kHz and 1 GHz | pm_integrate_deg and pm_deg 59.18 at 708.16 MHz, pm_reset_deg 81.53 at 321.49 MHz |
| two_pole.sp, gate levels swapped | switches on in the first configuration | pm_integrate_deg 81.53, pm_reset_deg and pm_deg 59.18 |
| output_1k.sp | two_pole behind 1 kOhm at each output | pm_integrate_deg and pm_deg 26.60 at 361.52 MHz, pm_reset_deg 86.01 at 46.25 MHz |
| low_gain.sp | 64 dB, 628 kHz and 1 GHz | rises through 0 dB at 40.0 kHz, 59.23 deg at 708.04 MHz, 81.62 deg at 321.42 MHz |
| rising_in_band.sp | 26 dB, 50 MHz and 1 GHz | rises through 0 dB at 3.19 MHz, not read, 63.28 deg at 706.83 MHz, 90.55 deg at 317.71 MHz |
| band_inside.sp | 80 dB, 400 Hz and 2 MHz | reset 60.42 deg at 1.138 MHz, integrate peaks at -25.0 dB and prints 0 |
| band_edge.sp | 80 dB, 357 Hz and 2 MHz | reset 62.64 deg at 1.037 MHz |
| band_below.sp | 80 dB, 280 Hz and 2 MHz | reset crosses at 0.844 MHz, -1.73 dB at 1 MHz, both print 0 |
| above_band.sp | 26 dB, 700 MHz and 100 GHz | integrate rises at 3.19 MHz and falls at 12.08 GHz, reset falls at 11.31 GHz, both print 0 |
| no_crossing.sp | 80 dB, 100 Hz and 1 GHz | -35.9 and -9.70 dB at 1 MHz, both print 0, the row fails |
| offset_5mv.sp | two_pole, INP must sit 5 mV above INN | op_diff_mv -4.9995, margins of two_pole |
| offset_11mv.sp, offset_minus_11mv.sp, offset_9mv.sp | 11, -11 and 9 mV of offset | op_diff_mv -10.9989, +10.9989 and -8.9991, margins of two_pole |
| output_cm_15mv.sp, output_cm_minus_15mv.sp, output_cm_9mv.sp | output common mode off VOCM | 15, -15 and 9 mV, margins of two_pole |
| first_cm_15mv.sp, first_cm_9mv.sp | first-stage common mode above VREP | 15 and 9 mV, margins of two_pole |
| garbled.sp | cut off in the middle of a line | the run fails |

## Hand values

The sums are in loop.test. They take the kit devices from ac runs of each alone at tt, with 0.65 V on every terminal but the gates.

| Device | Reading |
|---|---|
| R_IN, four rppd units | 2000.8 Ohm, 1.5 fF at the driven end |
| C_INT, eight cap_cmim units | 1249.3 fF |
| C_INT switch or input short, off | 92.2 fF at each side, none across |
| switch on, the other side grounded | 110.95 Ohm and 119.5 fF |
| short on, driven in antiphase | 55.47 Ohm and 110.3 fF a side |

- Integrating, each input carries 1.5 + 92.2 + 92.2 = 185.9 fF. Without the off short's share two_pole would read 57.91 deg, more than the 1 deg tolerance away.
- In reset the feedback factor is (1/110.95 Ohm + jw(C_INT - 9.2 fF)) over 1/R_IN + 1/55.47 Ohm + 1/110.95 Ohm + jw(C_INT + 231 fF), 0.327 at low frequency. The 9.2 fF is the on switch's transfer term, from the current that one side drives into the other.
- The sign of op_diff_mv follows from the inductors. INP sits at OUTN and INN at OUTP, so OUTP - OUTN = -vos A0/(1 + A0).
- The bench's search starts a little under 1 MHz so that it holds the 1 MHz point, and it drops a crossing under 1 MHz.
