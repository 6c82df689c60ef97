# cp layout: switch gate and mid node on one track in the down path

## What failed

The layout script stopped with "dnbs and XBDNB.mid meet on track" on the first build of the core, in the pfet row of the down path.

## Cause

To keep the core's rows low, each switch gate shared a track with the mid node of the next buffer, because in the up path the two meet only at the last stage, whose drain column and gate contact are 0.91 um apart. The down path's last stage XP2 has two fingers (w=6 nf=2), so its second drain column sits next to its gate contact, and the two pieces came within 0.13 um.

## Fix

The switch gates and the mid nodes have tracks of their own, with a grounded shield between every two, in both paths alike. The gate nets of the dummy switches (ups, dnbs) share the input track instead, where their ends lie three slots from the inputs' vias.
