# cp: static phase error moved with vctrl through the up switch pair

## What failed

The static run of refbuf, pfd and cp (bench spe, vctrl held, charge read in the holding source) balanced at -22.6, -1.2 and +11.2 ps at vctrl 0.55, 0.9 and 1.25 V at tt, at -20.3, +1.3 and +20.8 ps at ss, 125 C, and at -27.8, -7.6 and +6.2 ps at ff, -40 C. Near vctrl 0.55 V the pump gave about +3.5 fC of net up charge at zero phase at tt.

## Cause

The up switches carry their source's body effect. At vctrl 0.55 V the common source node sup sits at 1.03 V at tt, so a switch with its gate at 0 V conducts only about 0.28 V below the top of its overdrive, and a gate conducts only at the foot of its falling edge. The up buffers were barely skewed, so at the start of a pulse the dummy switch was off about 15 ps before the vctrl switch came on, and at the end the vctrl switch went off before the dummy switch came back on. sup rose by 20 to 40 mV in each gap and emptied into whichever switch came on next. The down pair, whose buffers were skewed for make-before-break, joined vctrl and the dummy node through both switches instead. The two pairs thus defined their charge windows in different ways, and the crossing level that set each window moved with vctrl.

## Fix

Both pairs now break before they make at every vctrl. Each buffer turns its switch off with the strong device of its last stage and on with the weak one (up buffer: 12 um pull-up, 3 um pull-down; down buffer: 6 um pull-up, 8 um pull-down). The charge that gathers on sup or sdn in the gap goes into the branch that comes on, so the window into vctrl runs from the dummy switch turning off to the vctrl switch turning off. Both edges are the same edge of the same buffer, whatever level the switch turns at. The offsets became +2.8, +8.8 and +14.6 ps at tt, +1.8, +6.7 and +21.5 ps at ss and +3.8, +5.1 and +12.1 ps at ff (bench spe, schematic, with the down mirror of the mismatch note). A variant that skewed the first stage of each buffer instead gave gaps long enough to push the sources out of saturation (+57 ps at ss), and lvt down switches changed nothing. The rise of the offset towards vctrl 1.25 V at ss is not explained yet.
