Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported faults they could show. The plan was then fixed, and no limit
of the specification was eased. This table keeps each finding, what was done about it, and the test
or run that covers it. "Covered" means the named bench runs in CI; a row that it does not meet yet is
listed in ``signoff/pending``.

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
       prediction fails the pfdedge bench's row edge_region_reset. It does not flip the sign,
       because with the swapped gates the leading output latches on and never resets.
   * - DR-2
     - Sixteen bands over 3.55 to 4.45 GHz leave a 29.9 fF LSB against a 38 fF varactor swing,
       so adjacent bands overlap by only 21 %.
     - Blocks band_overlap and the range rows
     - Cover 3.65 to 4.35 GHz at typical with Kvco 90 MHz/V and a bank LSB of at most 0.6 of the
       varactor swing. Band edges are taken at vctrl 0.4 V and 1.3 V.
     - Covered by the vco bench at every corner (range_low, range_high, band_overlap, all met:
       least overlap 43.9 % at ss_125C_1v71).
   * - DR-3
     - Icp 200 uA with Kvco 80 MHz/V centres the closed-loop bandwidth at 3.4 to 3.5 MHz, so
       half a trim step passes the 3.5 MHz limit.
     - Blocks the bandwidth maximum
     - The trim holds Icp times Kvco at 13,500 uA MHz/V with Icp = 8 uA x (12 + trim). The loop
       bench picks its trim code by the same rule from the measured gain.
     - Covered by the model bench's bandwidth and phase_margin rows at every corner and the
       planted 1.5 kOhm filter resistor. The slope of detector and pump near lock is above Icp
       (DR-9), so the trim now holds g Icp Kvco (DR-13), and the bandwidth row is met.
   * - DR-4
     - The band search can keep a band that locks at 0.275 V, outside the pump's range and the
       varactor's flat region.
     - Blocks bandwidth, static phase error and lock
     - Both candidate bands are counted again and the one whose midpoint count is nearer the
       target is kept, so the lock point stays within half a band step of VDD/2.
     - Covered by the logic bench's calibration cases, which check the chosen band against the
       corner set's band table, and by the model bench, which prints the lock voltage of its
       nine cases (0.79 to 1.04 V).
   * - DR-5
     - Lock time started 65 us after band-search completion, and 64 lock samples take 1.02 us.
     - Blocks lock_time as written
     - The gain is measured inside the band search, the trim, preset release and pump enable
       happen in one cycle, and lock is declared after 16 good samples.
     - Covered by the model bench's lock_time row from vctrl at 0 V and at VDD at every corner,
       with the flag and settling times beside it (met, worst 1.88 us at ss_125C_1v71).
   * - DR-6
     - A 2048-cycle gain count resolves only 8 to 11 %, and counting before the preset settles
       reads low.
     - Degrades bandwidth margin
     - 8192-cycle gain windows and 512 cycles of settling after each preset change.
     - Covered by the logic bench's calibration cases, which check the gain count against the
       corner set's Kvco.
   * - DR-7
     - A current-limited complementary core gives 0.72 V per side at typical and 0.53 V at the
       slow corner, so a 0.8 V swing target can't be met.
     - Degrades divider margin
     - Swing of at least 0.45 V per side at the slow corner, and div2_cml divides from 0.3 V per
       side over 3.4 to 4.7 GHz at every corner.
     - Covered by the vco bench's own row vco_swing_slow at ss_125C_1v71 (0.465 V, met). The
       divider deck bench/div2_cml.sp runs by hand at three corners and is not a CI row yet.
   * - DR-8
     - Band 0 is never counted, and a dead oscillator gives zero counts and the same code.
     - Degrades calibration
     - The candidate counts cover the end bands. FAIL is declared when the target lies beyond an
       end band at its far preset, or when any count is zero.
     - Covered by the logic bench's cases for a target above and below the range, a stopped
       oscillator and a free-running divider.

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

Review of the first loop
------------------------

The findings R3-1 to R3-8 come from the first loop's CI run and its benches, and DR-9 to DR-12 from
the review of the updated plan, which looked at the parts still to build. Each entry names the run that
covers it. Figures are from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 28 14 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The whole CI of 9ddb390 took 85.8 min for 13 rows. The vcostart bench took 26 to 42
       CPU-min a run, because div2_cml free-ran near 3.7 GHz with the tank idle through the two
       4.1 us BIAS waits, and every oscillator run of the loop bench simulated the whole macro
       for 16 or 40 ns.
     - Blocks the CI limit
     - div2_cml has an enable tied to en_vco that turns its tail mirror off. vcostart follows
       160 ns of each START window. The loop, vco and spur benches run the oscillator with its
       coil and real loads (bench/oscillator.py), each run from the state of one settled run
       at the corner, counting over 10 ns. The bench scripts share one simulation slot per core
       (bench/machine.py), the loop's band search, fit and settling run go first, and three
       decks lost their tight step limits or failed Newton starts (doc/failures/ci-run-time.md).
     - The README's CI table, from the whole CI run of 1feba6e: 35.6 min and 238.4 CPU-min on 8
       cores. Before the slots, the whole CI of 46dfa61 took 47.2 min and 322 CPU-min.
   * - R3-2
     - The ten-cycle run did not start in lock. The varactor bias still settled after the
       warm-up (feedback period 4000.5 to 3996.3 ps over ten cycles at tt), and at ss the start
       ran 0.23 % fast, so one cycle counted 17.
     - Blocks lock_count
     - The whole macro starts from a settled tank. vctrl is corrected on the transistor core
       with Newton steps until the feedback period is within 20 ppm of 4 ns, and the first
       judged reference edge is placed at +30 ps and, in a second run, at -30 ps.
     - lock_count and lock_sign at every corner (bench loop prints start_ppm and
       first_error_ps). By hand: start_ppm -12.6, +1.4 and -1.4 at tt, ss and ff.
   * - R3-3
     - The count was taken between reference edges, so a correct divider read 15 or 17 whenever
       an oscillator crossing drifted across a reference edge.
     - Blocks lock_count
     - The count is the number of oscillator cycles in each feedback period. The count between
       reference edges is printed as a detail.
     - The known-answer test ten_cycles_divider_count in make unit, and lock_count at every
       corner.
   * - R3-4
     - Three measurements of the static phase offset disagreed by up to 35 ps, and at ff seven
       ten-cycle corrections had the wrong sign.
     - Blocks static_phase_error and lock_sign
     - The spe bench is the one static measurement (4 ps step limit; halving it moves the
       charge by at most 0.064 fC, 0.35 ps). It showed the offset moving from -23 to +11 ps
       over vctrl, because the up switch pair left a gap while the down pair overlapped. Both
       pairs now break before they make at every vctrl, and the down mirror has five units.
       After the detector repair of R3-5 the offset without mismatch is 14.8, 17.7 and 16.6 ps
       at tt, ss and ff (bench spe, schematic). The 15 ps of the plan is still missed at
       vctrl 1.25 V at ss and ff.
     - static_phase_error at every corner (met), static_phase_error_mismatch (16 samples,
       pending: 3 samples above 50 ps, worst 86.0 ps, spread mostly from the pump's edges),
       lock_sign at every corner.
   * - R3-5
     - The net charge per ps of phase near lock is 0.94 to 1.24 of the pump's DC current over
       the corners, so the trim centres Icp and not the loop gain, and the typical bandwidth
       comes to 3.75 MHz (DR-9).
     - Blocks bandwidth
     - Detector repaired, pump not. The detector's outputs now take their own inverter from
       the flip-flop, because q carried loads that followed the other half's state, and the
       other input's device in the predictor is smaller, because it kicked the gate node. Its
       width gain fell from 1.10 to 1.18 to 1.02 to 1.065. The pump's excess (1.00 to 1.18)
       comes from the shared dummy node, and four attempts (larger dummy capacitor, faster
       follower, both, and a dummy node for each direction) each broke the follower's 50 MHz,
       the offset or the current budget (doc/attempts/pump_gain_ratio.md). The model takes
       the measured charge curve.
     - Pending (pump_gain_ratio, 1.05 to 1.22 over the corners and vctrl), bench spe. The
       model bench's bandwidth is 3.27 to 3.60 MHz, over 3.5 MHz at 4.10 GHz.
   * - R3-6
     - A reference edge held during reset is lost when the reference falls before the gate
       passes again, and at ss, -40 C, 1.71 V a reference of 28 % duty at +350 deg pumped the
       wrong way.
     - Degrades phase_sign outside the stated input range
     - The accepted duty is stated as 40 to 60 % at 250 MHz. At the worst crossing the
       detector needs 1.15 ns high and 0.62 ns low, a margin of 0.45 ns and 0.98 ns.
     - The pfdedge bench at every corner (+-325 to +-350 deg at 40 % and 60 % duty, rows
       edge_region_sign, edge_region_points and edge_region_reset), and the swapped-prediction
       fault, which fails edge_region_reset.
   * - R3-7
     - C2 is drawn at 0.75 pF against a 1.1 pF total, while the loop bench measures 442 fF of
       varactor capacitance on vctrl at tt.
     - Degrades phase margin
     - C2 is kept, and the phase margin that the larger total costs is shown instead. The model
       bench measures C2 (0.76 pF at tt) and the varactor and idle pump on vctrl at the lock
       point (about 0.50 pF), 1.26 pF in all, and gives a phase margin of 60.1 to 60.8 deg over
       the corners and the three frequencies, against 62 deg planned at 1.1 pF.
     - phase_margin at every corner (bench model), and the planted 1.5 kOhm resistor, which
       fails it.
   * - R3-8
     - .ci/run set a default PDK_ROOT. DR-1's entry said the pfdcp sweep did not finish in CI.
       make lock ran for ten minutes without output and ended in a make error.
     - Degrades use
     - .ci/run stops with a plain message when PDK_ROOT is unset or sky130A is missing. DR-1's
       entry is corrected. make lock shows each stage of the bench as it starts and exits 0
       when every lock row is met.
     - .ci/run on a clean clone, and make lock at tt (11.2 min, exit 0).
   * - DR-9
     - See R3-5.
     - Blocks bandwidth at every corner
     - See R3-5. The trim kept the architecture's 13,500 uA MHz/V on Icp Kvco at first. The
       corners' review replaced it with g Icp Kvco (DR-13), and the pump row with g within 5 %
       of its design value (DR-20).
     - Pending (pump_gain_ratio), bench spe, and bandwidth in the model bench.
   * - DR-10
     - A model built on the small-signal varactor curve misses the large-signal averaging of the
       tank swing.
     - Blocks bandwidth, phase margin and model agreement
     - The model bench takes the varactor's effective capacitance from transient runs of two
       bands at five voltages and each band's bank capacitance from small-signal runs.
     - The model bench at every corner prints Kvco over 0.55 to 1.25 V beside the transient
       points (107 to 110 MHz/V in band 1, 75 to 76 MHz/V in band 13).
   * - DR-11
     - The pump curve would be measured before calibration picks the trim.
     - Blocks bandwidth, phase margin and lock time at 3.90 and 4.10 GHz
     - The model bench runs calibration on the oscillator table first, then measures the charge
       curve at each chosen trim and lock voltage.
     - The model bench prints the band, trim, lock voltage and pump gain used at each of the
       three frequencies at every corner.
   * - DR-12
     - Every oscillator run started the tank and waited for the varactor bias, which brought back
       as much oscillator-rate simulation as the first fixes removed.
     - Blocks the CI aim
     - One settled run a corner gives the state of every later run, whose varactor gates, bank
       plates and tail gate are moved onto their bias by two 2.5 ns probes. At tt the started
       runs agree with 150 ns kicked runs within 500 ppm.
     - The vco bench at every corner (4 to 5 min wall each by hand) and the README's CI table.

Review of the corners
---------------------

The findings R4-1 to R4-7 come from the clean-clone CI run of 5fb4d85 and its waveforms, and
DR-13 to DR-20 from the review of the changed plan. The repairs of R4-1 to R4-5 were made on the
schematic, before the pump is drawn, because each changes what the layout freezes. Figures are from
the schematic with estimated wire loads unless an entry says extraction or model.

.. list-table::
   :header-rows: 1
   :widths: 6 28 14 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The 16 mismatch samples of bench spe at tt gave 2.9 to 86.0 ps, three over 50 ps, and 6.2
       to 109.9 ps at ss. The pump's charge per ps of width over its DC current ran 0.73 to 1.28
       over the samples, while the DC mirrors explain about 8 ps.
     - Blocks static_phase_error_mismatch
     - Two causes were found. Bench spe read Iup and Idn from a deck of two pumps, whose devices
       draw other mismatch values, so the figures it gave for a sample were not that sample's
       own; the currents now come from the charge deck itself. Between pulses the dummy follower
       carries Iup less Idn, and it sat 2.6 mV per uA off vctrl, which each source node carried
       into vctrl at every edge (about 2.2 ps per uA). The follower now has a class-A output
       stage (64 uA), 0.65 pF on the dummy node and 0.48 pF of Miller compensation (at least
       62 MHz at every corner), and the up cascodes went from 24 to 12 um, which halves the
       load on sup. A group split of the worst sample then left 10.7 ps to the detector, 7.3 ps
       to the units, 6.8 ps to the follower, 6.6 ps to the switches and 1.4 ps to the switch
       buffers, so no group carries it alone. The switch pairs still break before they make:
       a make-before-break trial moved the offset from -34.8 to +3.5 ps over vctrl, so the
       architecture's rule that no source node floats is not met. Bench spe prints each
       direction's charge ratio and edge charge at each vctrl.
     - static_phase_error_mismatch at tt (16 samples) and static_phase_error at every corner in
       CI. `make spe-mismatch-ss` runs the 16 samples at ss. Figures and the budget are in
       doc/pump.md, the attempts on g in doc/attempts/pump_gain_ratio.md.
   * - R4-2
     - The model bench gave 3.26 to 3.60 MHz over its nine points, over 3.5 MHz at 4.10 GHz at
       every corner, because the trim centred Icp Kvco while the loop sees g Icp Kvco with g
       1.14 to 1.16.
     - Blocks bandwidth
     - The sequencer's threshold table holds g Icp Kvco = 13,500 uA MHz/V. rtl/trim_table.py
       writes it, and the same g into both logic testbenches, from one constant, and
       `make trim-table-check` (part of `make unit`) fails when a committed file differs from
       its output. The loop bench takes its trim by the same rule. The derivation is in
       doc/logic.md.
     - bandwidth and phase_margin at nine points in the model bench (CI), the logic bench on
       corner sets from model bench runs of the repaired blocks.
   * - R4-3
     - From the 8 start states with one flip-flop set the detector kept a whole-cycle error and
       pumped 182 to 484 fC a cycle the way of that flip-flop, whatever the sign of the error.
       The band search can leave any state at close.
     - Blocks lock from a state the band search leaves
     - pfd has an en port (en_cp in the macro). While it is low, a minimum nfet holds each
       flip-flop's pre node low and a minimum pfet holds its x node high, so both flip-flops are
       cleared and, with q low, the blocking gates pass and release the held clocks. Bench
       pfdstates takes each of the 16 starts through the close, with en raised at the delay of
       div4_tspc and a flip-flop after a reference edge, and releases en 100 ps before and after
       a reference edge.
     - pfd_close_states and pfd_release_edge at every corner (0, 0 and 0). The 16 starts
       without the clear stay printed and pending (pfd_start_states). The model prints
       slip_lock_time_us beside lock_time_us.
   * - R4-4
     - On its extraction the drawn detector's reset overlap was 348, 465 and 276 ps at tt, ss
       and ff against 200 to 400 ps, and the row read "missed on the schematic" because its
       bench listed the pump and the lock detector as cells.
     - Blocks reset_overlap in the detector's configuration
     - The reset inverter went to 1.0/2.0 um, MF1N to 1.0 um, MF2P to 2.0 um and the reset
       NAND's nfets to 1.2 um, with the clear's load counted, and the detector was drawn again
       (56.6 x 6.95 um). bench/pfd_overlap.sp loads it with kit-device copies of the pump's
       input stages and the lock detector's input gates, so the row stands on the drawn
       detector alone. The schematic's wire loads follow the drawn reset loop.
     - reset_overlap in signoff/pfd.toml on the extraction: 279, 369 and 220 ps (DRC clean in
       both decks, LVS match). pfdcp and pfdedge were rerun at the three corners on the
       resized schematic with every row met. The extracted prediction time, 101 ps at ss
       against 80 ps, stays listed (layout_pfd).
   * - R4-5
     - The ten-cycle runs took the feedback period as an average over a correction run while
       the tank still settled, so start_ppm read -11.8, +1.1 and -1.2 ppm where the tank
       itself ran -120 to -80 ppm at tt and -112 to +121 ppm at ff.
     - Weakens every ten-cycle row
     - The main cause was vctrl, whose mean jumps by 9 to 26 mV in the first tank cycle and
       relaxes through R for about 19 ns. The filter's zero node now starts at the target and
       vctrl lower by the measured jump, the tank is settled again at each corrected vctrl, and
       a pump-off run of the macro settles 24 ns and hands its state to the ten cycles. The
       first and the last of its four judged feedback periods must both be within 20 ppm, and
       the bench fails after three checks. Four periods and not eleven are judged, because the
       oscillator at ss drifts 1.4 ppm/ns from its bench state.
     - The loop bench at every corner prints start_ppm and drift_ppm, and a note gives each
       cycle's error from the measured charges alone beside the simulated one
       (charge_trajectory_ps). Figures by corner are in doc/loop.md.
   * - R4-6
     - On a fresh clone with an empty HOME, make lock stopped after a minute with "no gdstk in
       build/venv", because only .ci/run made the venv.
     - Degrades use
     - Make builds build/venv itself, with gdstk and matplotlib each behind its own stamp, and
       .ci/run leaves it to make. The README opens its commands with the two that a new user
       needs.
     - make lock and .ci/run on clean clones.
   * - R4-7
     - The clean-clone CI run of 5fb4d85 took 44.2 min on 8 cores, over the budget of 40.
     - Blocks the CI budget
     - The loop bench measures the pump's DC currents at the chosen trim only and solves the
       pump-off operating point of the macro by direct Newton. The model bench reads all sixteen
       trims at VDD/2 for calibration and sweeps over vctrl only the trims that calibration picks,
       and its pump curves lose the points at -50 and +50 ps (bandwidth at 4.00 GHz 2.994 to
       2.990 MHz at tt, the other loop figures unchanged). Bench spe opens its offset search
       25 ps either side of zero, so near lock its first points also serve as side points (219
       transients against 247 over tt and its 16 samples, static phase errors within the
       search's 0.1 fC). signoff runs 12 benches on 8 cores, so the loop bench starts early and
       each fault runs its three corners at once.
     - Whole CI of 477c87a on a clean clone: 31.2 min, 229.9 CPU-min, the flow bench included
       (the README's CI table).
   * - DR-13
     - See R4-2.
     - Blocks bandwidth at every corner
     - See R4-2.
     - bandwidth and phase_margin (model bench, nine points).
   * - DR-14
     - See R4-3.
     - Blocks lock from a state the band search leaves
     - See R4-3. With the measured gate latency the model drops a whole-cycle state after one
       cycle at every corner, while the transistor detector kept it at +-30 ps, so the model
       also runs each side with the gates shut at once, and slip_lock_time_us is the slowest run
       that slips. A transistor run of a glitch in lock has not been made
       (doc/failures/model-slip-state-dropped.md).
     - pfd_close_states, pfd_release_edge, and slip_lock_time_us in the model bench.
   * - DR-15
     - See R4-1.
     - Blocks static_phase_error_mismatch
     - See R4-1.
     - static_phase_error_mismatch (16 samples at tt).
   * - DR-16
     - See R4-5.
     - Weakens every ten-cycle row
     - See R4-5.
     - start_ppm and drift_ppm in the loop bench at every corner.
   * - DR-17
     - A pump that just meets 40 ps at tt reads 56 to 64 ps at ss on the drawn detector, whose
       overlap is 1.6 times longer while g Icp is 0.75 of its typical value.
     - Blocks the static error at ss on the extraction
     - The edge-charge budget is printed by bench spe (up and down edge charge at each vctrl).
       Over the 16 samples at tt the edge mismatch reached 2.7 fC a cycle, at the top of the
       2.2 to 3.0 fC that the budget allows. The samples at ss are a make target.
     - `make spe-mismatch-ss` on the schematic, with its figures in doc/pump.md. The run on the
       extraction waits for the drawn pump.
   * - DR-18
     - See R4-4.
     - Blocks the reset overlap on the extraction
     - See R4-4. The clear's devices are minimum size, and their drain load is counted.
     - reset_overlap in signoff/pfd.toml, and pfdcp at every corner.
   * - DR-19
     - The pump's slope over the 16 samples at tt spread -27 % to +28 %, which puts single dies
       at 2.2 to 3.8 MHz.
     - Moves single dies out of the bandwidth window
     - Bench spe prints each sample's g at each vctrl, and `make spe-mismatch-ss` prints the
       spread. The model's linearised loop takes a scaled slope (`mica_model FILE
       --slope-scale X`). The spread is now about -10 % to +9 % at tt, so the plus or minus
       5 % target is not met (pending pump_gain_ratio).
     - Bench spe's per-sample figures and the recorded model runs in doc/pump.md.
   * - DR-20
     - The pump row still asked for g within 0.95 to 1.05 of Icp while the trim table assumes
       g = 1.15.
     - Contradicts the trim table
     - The row now asks for g within 5 % of its value at the typical lock point, at every corner
       and vctrl. The table is regenerated from that value: g = 1.32, the model bench's slope at
       the typical lock point with the drawn detector extracted, which puts the nine bandwidths
       at 2.68 to 2.99 MHz. The pump's extraction raised g to 2.0 near lock and is not in the
       loop yet (doc/layout.md, pending layout_cp); it will regenerate the table again.
     - Pending pump_gain_ratio (bench spe at every corner).

Review of the layout
--------------------

The findings R5-1 to R5-6 come from the clean-clone CI run of 05a9b1c, the layout notes and a hand
run of the model bench at tt with both cells extracted, and DR-21 to DR-31 from the review of the
changed plan. Each R5 entry is the repair of the DR findings it names. Figures are from the
extracted detector and pump unless an entry says schematic or model. R5-7 mends the
datasheet's wording alone.

.. list-table::
   :header-rows: 1
   :widths: 6 28 14 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - With the pump's extraction in the loop the model bench at tt gave g of 1.73, 1.49 and 1.59
       at the three lock points and bandwidths of 3.89, 3.41 and 3.56 MHz. The switch rows were
       about 120 um long, so the switch gates carried 17.5 to 19.2 fF, sup 104 fF and sdn 52 fF,
       and edge nets of the two paths coupled by up to 2.0 fF (DR-21, DR-30).
     - Blocks the pump's extraction in the loop, and bandwidth
     - The pump is drawn around a compact switching core at the edge that faces the detector:
       the four switches, their buffers and the en gating in four short rows, the down path
       above the sink rows and the up path below the unit rows, drawn alike, with a grounded
       shield track between every two edge nets. On the extraction the inputs carry 1.29 to
       1.33 fF, the switch gates 4.88 to 5.73 fF, sdn 36.6 fF and sup 70.0 fF, and the largest
       coupling between the paths is 0.010 fF (commit 584b160). sup stays over its 40 fF
       target (pending cp_source_wiring). The model bench at tt then gave g of 1.36 to 1.37
       with the old detector, and the pump shrank to 156.4 x 111.9 um.
     - signoff/cp.toml (DRC, LVS, pump_match, the via fault), the layout note's wiring and
       coupling tables, and the model bench's bandwidth rows on both extractions.
   * - R5-2
     - The detector's width gain at 0.9 V read 1.128, 1.136 and 1.127 on the extraction against
       1.043, 1.031 and 1.106 on the schematic, from ref, fb, qup and qdn running between the
       halves without a shield (DR-22, DR-30).
     - Moves bandwidth, widens the spread of g
     - ref and fb run on met3 over grounded met2 tracks with a grounded met3 shield on each
       side, qdn runs over a grounded track, and grounded met1 stands beside each half's gate
       of the other input. The couplings between the halves fell from 5.04 to 1.98 fF. Bench
       spe's width gain at 0.9 V is 1.067, 1.055 and 1.100 at tt, ss and ff (hand runs), within
       0.03 of the schematic's, and the reset overlap is 291, 384 and 231 ps.
     - reset_overlap in signoff/pfd.toml, and bench spe's width gain at every corner in CI.
   * - R5-3
     - The route between the two drawn cells was in no netlist (DR-23, DR-30).
     - Leaves a load out of every loop bench
     - netlist/mica_lock_core.spice carries the route as the subcircuit pfd_cp_route: up, upb,
       dn and dnb at most 10 um of met2, each between grounded rails, 2.5 fF each and 0.2 fF
       more on up and dn for the lock detector's taps, from Magic's coefficients written beside
       them. Every bench deck that joins the detector and the pump instantiates it.
     - Every loop bench in CI.
   * - R5-4
     - The pump's extraction raised g beyond the trim's reach, the model's pump curve took fb from
       a strong driver, and no figure compared the transistor loop's slope with the model's
       (DR-24, DR-28, DR-29).
     - Blocks bandwidth once g moves
     - Both cells carry their layout key in signoff/mica_lock.toml (the pump's fingers joined back
       into its devices), and netlist/cp.spice lost its wire loads. The model's pump curve takes
       fb from a kit-device copy of div8_tspc from its third stage on, loaded as in the core, and
       its source is moved by the skew measured at the pins at each corner. The model bench
       prints each lock point's g, trim and band. The trim table holds g = 1.25, the centre of
       the nine lock-point slopes (1.229 to 1.277, model bench at the three corners with the
       table for 1.32). The loop bench prints the ten-cycle runs' slope beside the model's
       secant, with the row loop_slope_agreement at 10 %. The unit current is still 8 uA, so
       the codes at the fast-Kvco points lie below 2 (pending trim_code_range).
     - bandwidth, phase_margin and loop_slope_agreement at every corner in CI, and the model
       bench's g, trim and band figures.
   * - R5-5
     - The ten-cycle late run sat about 9 ps from the loop's rest phase, the prediction limit of
       80 ps predated the input delays, and the duty limits had not been searched on the
       extraction (DR-25, DR-26).
     - Weakens the ten-cycle rows
     - Two probes of the ten-cycle deck find the loop's zero-charge phase, and the runs are
       placed 30 ps either way about it (18.8 ps at tt, 1.7 ps at ss). The prediction margin
       before the delayed edge is 25.9, 32.7 and 23.3 ps on the shielded extraction, so the
       80 ps part of layout_pfd went with it. The duty search was repeated at ss, -40 C,
       1.71 V on both extractions: the right sign down to 0.80 ns high and 0.70 ns low,
       whole replay from 1.60 ns high at +350 deg and 1.20 ns low (detector note, section
       Reference duty). It showed that periods 2 and 3 miss a lost edge, so bench pfdedge
       judges periods 3 to 5 again.
     - The loop bench's zero_charge_ps and charges at every corner, the model bench's timing
       deck; the duty search by hand runs of bench/pfd_edges.py (not in CI).
   * - R5-6
     - The whole CI of 05a9b1c took about 357 CPU-min, so a 2-core machine could not finish it
       within 120 minutes (DR-27, DR-31).
     - Blocks landing on a 2-core machine
     - The model bench reads the pump's DC currents only at the points that interpolation uses,
       and bench spe opens its search about its last lock point. make test starts every signoff
       run at once, so that the loop bench no longer runs alone at the end. The pump's extraction
       costs about a third more per deck, and the clean-clone run of 36768a5 was on course for
       about two hours on 8 cores. After further cuts (failure note "CI: over the 40 minute
       budget") the clean-clone run of 2fa4b9d took 784 CPU-min and 104.8 minutes,
       so the budget is not met (pending ci_cpu_budget).
     - The README's CI table, from the clean-clone run of 2fa4b9d.
   * - R5-7
     - Static phase error, lock time and bandwidth were given without their conditions.
     - Misleads a user
     - The datasheet states the held vctrl and the pump's bias start.
     - The datasheet's notes.
   * - DR-21
     - See R5-1.
     - Blocks the pump's extraction in the loop, and bandwidth
     - See R5-1.
     - See R5-1.
   * - DR-22
     - See R5-2.
     - Moves bandwidth, widens g's spread
     - See R5-2.
     - See R5-2.
   * - DR-23
     - See R5-3.
     - Leaves a load out of every loop bench
     - See R5-3.
     - See R5-3.
   * - DR-24
     - See R5-4.
     - Blocks bandwidth once g moves
     - See R5-4.
     - See R5-4.
   * - DR-25
     - See R5-5.
     - States a target that no longer protects anything
     - See R5-5.
     - The model bench's timing deck at three corners, bench pfdedge.
   * - DR-26
     - See R5-5.
     - Weakens the ten-cycle rows
     - See R5-5.
     - The loop bench at every corner.
   * - DR-27
     - See R5-6.
     - Blocks landing on a 2-core machine
     - See R5-6.
     - See R5-6.
   * - DR-28
     - See R5-4.
     - Can move bandwidth and model agreement unseen
     - See R5-4.
     - loop_slope_agreement at every corner.
   * - DR-29
     - See R5-4.
     - Breaks DR-24's own rule today
     - See R5-4. The table's g is the centre of the nine values. The unit current is not lowered
       yet.
     - The model bench's trim figures, pending trim_code_range.
   * - DR-30
     - See R5-1, R5-2 and R5-3.
     - Leaves most of the coupling of DR-21 to DR-23
     - Grounded rails, never empty tracks, between the pump's paths, between the detector's
       halves and between the routes.
     - The layout note's coupling tables and bench spe's width gain.
   * - DR-31
     - See R5-6.
     - Still blocks a 2-core machine
     - See R5-6.
     - See R5-6.
