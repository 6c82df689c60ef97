Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported faults they could show. The plan was then fixed, and no limit
of the specification was eased. This table keeps each finding, what was done about it, and the test
or run that covers it. "Covered now" means the named bench runs in CI today; "waits" names the bench
that will cover it and is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 14 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At +340 deg on the typical corner the reference gate reopens about 150 ps after the
       feedback edge, before reset has cleared the flip-flops, so a reference edge 222 ps after
       feedback is lost and the output has the wrong sign from +-325 to +-350 deg.
     - Blocks phase_sign at every corner
     - Each gate blocks on up AND (fb OR dn), with up AND dn taken ahead of the reset delay, and
       holds through reset until the flip-flops have recovered. The feedback side mirrors it.
     - Covered now by the pfdcp phase sweep (140 points on a 5 deg grid, including +-325 to
       +-350 deg), which runs in CI at every corner. In the whole run on commit 9ddb390 it judged
       0 of 140 points wrong at each corner. The detector's own deck bench/pfd_timing.sp shows the
       +-340 deg cases by hand. The planted fault that drives each gate from the other side's
       prediction waits for the detector's short bench.
   * - DR-2
     - Sixteen bands over 3.55 to 4.45 GHz leave a 29.9 fF LSB against a 38 fF varactor swing,
       so adjacent bands overlap by only 21 %.
     - Blocks band_overlap and the range rows
     - Cover 3.65 to 4.35 GHz at typical with Kvco 90 MHz/V and a bank LSB of at most 0.6 of the
       varactor swing. Band edges are taken at vctrl 0.4 V and 1.3 V.
     - Waits for the vco bench (range_low, range_high, band_overlap).
   * - DR-3
     - Icp 200 uA with Kvco 80 MHz/V centres the closed-loop bandwidth at 3.4 to 3.5 MHz, so
       half a trim step passes the 3.5 MHz limit.
     - Blocks the bandwidth maximum
     - The trim holds Icp times Kvco at 13,500 uA MHz/V with Icp = 8 uA x (12 + trim). The loop
       bench picks its trim code by the same rule from the measured gain.
     - Waits for the model (bandwidth, phase_margin) and the planted 1.5 kOhm filter resistor.
   * - DR-4
     - The band search can keep a band that locks at 0.275 V, outside the pump's range and the
       varactor's flat region.
     - Blocks bandwidth, static phase error and lock
     - Both candidate bands are counted again and the one whose midpoint count is nearer the
       target is kept, so the lock point stays within half a band step of VDD/2.
     - Waits for the logic bench and the model. The loop bench already picks the band nearest
       4.00 GHz at VDD/2 from transistor runs.
   * - DR-5
     - Lock time started 65 us after band-search completion, and 64 lock samples take 1.02 us.
     - Blocks lock_time as written
     - The gain is measured inside the band search, the trim, preset release and pump enable
       happen in one cycle, and lock is declared after 16 good samples.
     - Waits for the model (lock_time from vctrl at 0 V and at VDD).
   * - DR-6
     - A 2048-cycle gain count resolves only 8 to 11 %, and counting before the preset settles
       reads low.
     - Degrades bandwidth margin
     - 8192-cycle gain windows and 512 cycles of settling after each preset change.
     - Waits for the logic bench's calibration cases.
   * - DR-7
     - A current-limited complementary core gives 0.72 V per side at typical and 0.53 V at the
       slow corner, so a 0.8 V swing target can't be met.
     - Degrades divider margin
     - Swing of at least 0.45 V per side at the slow corner, and div2_cml divides from 0.3 V per
       side over 3.4 to 4.7 GHz at every corner.
     - Waits for the vco bench (swing). The divider deck bench/div2_cml.sp runs by hand at three
       corners and is not a CI row yet.
   * - DR-8
     - Band 0 is never counted, and a dead oscillator gives zero counts and the same code.
     - Degrades calibration
     - The candidate counts cover the end bands. FAIL is declared when the target lies beyond an
       end band at its far preset, or when any count is zero.
     - Waits for the logic bench's cases (target above and below the range, stopped oscillator).

Second review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 14 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The supply settles while the logic holds en low, and en rises much later. A start-up
       circuit kicked only by the supply ramp has spent its kick by then, so the constant-gm loop
       can stay at zero current and the oscillator never starts. No transistor run starts cold.
     - Blocks calibration and lock
     - The bias start-up acts on the level of the core's state while en is high, not on a supply
       edge. It must start within 256 logic cycles (4.1 us) of en rising with the supply settled,
       including after a short off-on toggle of en.
     - Covered now by two of the project's own rows, each run at every corner at -40 and 125 C,
       which includes slow, cold and low supply. bias_start_from_enable (bench
       bench/bias_start.sp) starts the bias alone, loaded by the consumers' input diodes.
       vco_start_from_enable (bench bench/bias_vco_start.sp) raises en_vco 256 cycles after
       en_bias with band 8 and vctrl at VDD/2, as START does, with the tank loaded by the coil,
       div2_cml and outbuf, and again after both enables were low for 100 ns. The oscillator
       must reach 90 % of its final swing with the divider toggling within the 64 cycles of
       START.
