# MICA-Lock

MICA-Lock is a 4.0 GHz integer-N charge-pump PLL hard macro in SKY130 (sky130A, 1.8 V devices). A 250 MHz reference is compared with the oscillator divided by 16 in a prediction-based edge-blocking phase-frequency detector, whose input transmission gates are opened by the predicted reset so that no reference or feedback edge is lost during reset. A current-steering pump with a 4-bit trim drives a passive second-order filter, which tunes an NMOS-PMOS cross-coupled LC oscillator with a 4-bit MIM bank and MOS varactors. The macro runs from 1.8 V (5 % either way) over -40 to 125 C. Every block is a hand-written SPICE subcircuit on the kit's devices, sized from gm/ID and delay tables made in ngspice.

```
          +--------+ ref +-----+ up,dn +----+ vctrl +--------------+ outp,outn +--------+
refclk -->| refbuf |--+->| pfd |--+--->| cp |--+--->| vco          |--+------->| outbuf |--> clkout 4.0 GHz
          +--------+  |  +-----+  |    +----+  |    | (coil: pi,   |  |        +--------+
                      |     ^ fb  |      ^     |    |  outside)    |  |
                      |     |     v      |trim +--> lpf, vpreset   +--+  band[3:0]
                      |     |  lockdet   |                            |
                      |     |     | lk   |                            v
                      |     +-- div8_tspc <-- cml2cmos <-- div2_cml <-+
                      |     |
                      v     +--> div4_tspc --> clk_count (fvco/64)
                  div4_tspc --> clk_logic 62.5 MHz
bias (constant gm) --> vco tail, div2_cml, outbuf
```

## Results

<!-- results:begin -->
<!-- results:end -->

## Commands

| Command | What it does |
|---|---|
| `make lock` | Runs the loop bench at the typical corner through `signoff sim` and prints its figures (band, gain, trim, settling, the ten transistor cycles, power). |
| `make test` | Everything that CI runs: the measurement code's known-answer tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR. |
| `make tables` | The gm/ID and delay tables under `build/tables/`, which the netlists' size comments cite. |
| `make` | Builds the measurement tools under `build/bin/`. |

## Tools

The project needs ngspice (45), g++, GNU make, Python 3 (standard library only, at `/usr/bin/python3`), the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff` judges every figure against the specification's limits and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, and the work is not signed off. `.ci/run` installs the Debian packages that are missing and then runs `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | One block a file, and the top level `mica_lock_core.spice` that the decks include |
| `bench/` | Bench decks and scripts; `bench/behav/` holds behavioural stand-ins that only benches use |
| `measure/` | C++ measurements that `.meas` can't make, with their known-answer tests |
| `tables/` | The decks and script that make the gm/ID and delay tables |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review, failure notes |
