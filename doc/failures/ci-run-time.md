# CI: over the 40 minute budget

## What failed

The whole CI of 46dfa61 took 47.2 minutes and 322 CPU-minutes on 8 cores. signoff starts one job for each bench and corner on each of its 8 threads, and counts a command bench as one core, but the loop, model and vco benches each ran up to four ngspice at once. The load stood near 18 for much of the run.

After the first repair (39a3457, below) the CPU total fell to 250 CPU-minutes, but the run still took 45.2 minutes. Every job had ended 25 minutes into sign-off except the loop bench at ff_n40C_1v89. Its fit, four short oscillator runs, waited from minute 4.3 to minute 12.3 of the bench for simulation slots, and its settling run then took 10.8 minutes. The faults ran for another 11.3 minutes, because signoff gives each of the three faults 8 / 3 = 2 cores, so the planted filter fault ran the model bench at two corners and then at the third.

## Cause

- A simulation that shares its core takes more CPU time. One pump deck took 79 CPU-s with sixteen other simulations running on eight cores and 60 s alone, and the loop bench at tt_27C_1v80 took 30.2 CPU-minutes in that CI run against 18.1 in a run beside one other bench.
- Three decks spent most of their time on a tight step limit or a failed Newton start. The pump's DC sweep fell back to gmin stepping at every point, the detector timing deck ran at 2 ps, and the start-up pacer held the oscillator at 1.4 to 2.5 ps steps.
- The loop bench's band search, fit and settling run follow one another, and nothing gave them precedence over the other benches' simulations.

## Fix

- Every simulation that a bench script starts holds one lock file of `build/slots`, one per core (`bench/machine.py`), so the benches that signoff runs side by side start no more simulations than the machine has cores.
- The loop bench's band search, fit and settling run take no slot, and every other simulation of the bench scripts runs at nice 10.
- The pump's DC sweep enters gmin stepping at once and runs as four decks side by side. The detector timing deck runs at 5 ps, which moved no timing figure by more than 0.2 ps at tt and ff. The start-up pacer runs at 30 GHz, which moved the start at ss, -40 C by 0.5 ns and took 101 CPU-s against 251.
- The model bench runs its noise measurements beside the pump curves and up to eight simulations at once, which shortens each of its runs under the planted filter fault.

The whole CI of 1feba6e then took 35.6 minutes and 238.4 CPU-minutes. A trial that gave signoff twice the cores as threads (214cf00) started the loop bench three minutes earlier, but with more benches side by side the loop's ten-cycle and model-input lanes waited for slots, and one loop corner took 19.5 minutes, so the trial was stopped after 26 minutes of rows and reverted.
