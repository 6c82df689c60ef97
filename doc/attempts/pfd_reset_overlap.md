# reset_overlap: drawn detector with its clear, near 370 ps at ss

The row (`signoff/pfd.toml`) asks for 200 to 400 ps at every corner on the extracted detector. Before the clear the drawn detector gave 348, 465 and 276 ps at tt, ss and ff. Each attempt below was drawn with `layout/pfd_cp.py`, extracted with `signoff extract signoff/pfd.toml pfd` and run with `bench/pfd_overlap.sp` through `bench/run_deck.sh` at the three corners (hand runs with sign-off's models and settings, extraction).

| Attempt | Change | Loads in the bench | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|---|
| 1 | clear drawn (two slots a half), reset inverter 1.0/2.0 um, MF1N 1.0 um, MF2P 2.0 um | schematics of cp and lockdet | 306 | 405 | 241 |
| 2 | and the reset NAND's nfets 0.84 to 1.3 um | schematics of cp and lockdet | 278 | 363 | 222 |
| 2 | the same layout | kit-device copies of their input stages, 5 fF of route | 274 | 362 | 217 |
| 3 | the NAND's nfets at 1.2 um | kit-device copies, 5 fF of route | 279 | 369 | 220 |

Attempt 1 is the sizing of the earlier drawn trial (226 to 384 ps without the clear). The clear's drains on pre and x and the longer tracks of the wider halves added about 20 ps at ss, so it missed 400 ps. A probe of the stage delays at ss on attempt 1 put 133 ps between q and rstb, 80 ps from rstb to rst, 53 ps to pre, 63 ps to x and 145 ps from qs to the fall of up. The NAND pulls rstb down through two 0.84 um nfets in series into the reset inverter, the rstx NAND and 2.3 fF of wire, so it was the stage to widen. Its nfets load each q by 0.36 um more gate.

Attempt 3 is kept. The loop then carries 6.4 and 6.7 fF of wiring on qdn and qup, 4.8 fF on rst, 2.3 fF on rstb, 3.7 fF on x and 1.9 fF on pre, which the schematic's estimated wire loads now follow.
