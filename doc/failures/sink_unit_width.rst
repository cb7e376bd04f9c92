Narrow emitter sink units
=========================

What failed
  Splitting each 15 uA emitter sink into six units of 1u/2u for common
  centroid gave 4.5% less current than three 2u fingers at tt, 7.7% less at
  ss and 1% less at ff (DC runs against the bias block's reference at
  Vds = 0.35 V). A 1u split of the base-bias unit lost 4.7% the same way.

Cause
  The narrow-width effect of the kit's models: units narrower than the 2u
  reference fingers do not mirror by width, as noted for wide single fingers
  in the mirror finger note.

Fix
  Each sink is four units of 1.54u/2u in ABBA, within 1.5% of three 2u fingers
  at tt, ss and ff (a 1.5u unit is 2.5% short at tt). The base-bias device
  stays one 2u/2u unit in the middle of the row, where it is its own centroid.
