# Sizing tables

The gm/ID and delay tables that our netlists cite are made in ngspice from the decks here. Run `bash tables/make_tables.sh` from the project root. It writes the tables to build/tables/, keeps each run's deck and log under build/tables/run/, and exits non-zero when a run fails or a figure is missing. The whole set takes about 30 s.

## gm/ID tables

gmid.sp sweeps one W = 5 um device (nf = 1) of each kit type and length at |VDS| = 0.9 V, tt_27C_1v80, with VGS from 0 to 1.8 V in 25 mV steps. Each of the ten files gmid_{nfet,pfet}_01v8_L{0p15,0p18,0p3,0p5,1p0}.tsv has these columns:

| Column | Meaning |
|---|---|
| vgs | gate-source voltage magnitude (V) |
| id_per_w_uA_um | drain current per width (uA/um) |
| gm_id_per_V | gm/ID (1/V) |
| ft_GHz | gm/(2 pi cgg), with cgg from the gate current of a 1 MHz AC run, so overlap and fringe are included |
| gm_gds | intrinsic gain |

## Delay table

delay.tsv has one row per corner:

| Column | Circuit | Measured |
|---|---|---|
| fo4_inv_ps | inverter nfet 0.42/0.15, pfet 1.0/0.15, driven by a copy of itself and driving four copies | mean of the rising and falling 50% delays |
| tspc_dff_ps | nine-transistor TSPC flip-flop with QB fed back to D (nfets 0.84/0.15, pfets 1.68/0.15), clocked by a kit inverter and loaded by a like stage | clock to output at 2 GHz, mean of both output edges |
| tspc_fmax_ghz | the same stage | highest clock frequency that still divides by two, bisected on a 0.25 GHz grid from 1 to 16 GHz |

A frequency passes when four output periods span eight clock periods within 1% and the output swings past 10% and 90% of the supply. The figures at the time of writing:

| Corner | fo4_inv_ps | tspc_dff_ps | tspc_fmax_ghz |
|---|---|---|---|
| tt_27C_1v80 | 76.5 | 73.1 | 4.75 |
| ss_125C_1v71 | 104.3 | 99.8 | 4.25 |
| ff_n40C_1v89 | 62.3 | 56.4 | 5.50 |
