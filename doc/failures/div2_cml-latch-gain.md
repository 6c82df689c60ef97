# div2_cml: latch gain too low at fast, hot corners

## What failed

The first cut had latch and track pairs of w=8 and 530 ohm loads. It divided at the three corners, but in the crossing runs at ff and sf, 125 C, 1.71 V the outputs sat at 0.12 V peak to peak with mp equal to mn, and div2_ok was 0 at every frequency and common mode. A 1 fC kick on outp died away within a few cycles.

## Cause

At the balanced hold point the cross-coupled pair carried 44 uA/um, where gm/ID is only about 8. The loop gain gm·R came out at 1.43 at tt and 1.1 at ff, 125 C, where the res_low loads shrink. With a sine clock the latch is never fully in hold, so the effective gain fell below one and the symmetric state became stable.

We also saw that a perfectly balanced deck can rest at the symmetric operating point even when the gain is high enough, because nothing in the simulation breaks the symmetry.

## Fix

- Latch and track pairs widened to w=16 (22 uA/um, gm/ID 11) and the loads lengthened to l=1.83 (700 ohm at tt).
- Loop gain is now 2.6 at tt and 2.0 at ff, 125 C. The output swing is 0.59 V at tt, 0.50 V at ff, 125 C and 0.65 V at ss, 125 C.
- The benches div2_cml and div_chain put a 1 fC current pulse on the divider output at t = 0 to stand in for noise.
