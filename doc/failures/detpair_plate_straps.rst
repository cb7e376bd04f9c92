Hold capacitor plate straps
===========================

What failed
  The first drawn detector pair failed LVS and DRC. LVS found five groups of
  cap_cmim where the schematic has three, with the whole upper row of the
  hold capacitor quad on a bottom-plate net of its own, and DRC reported 20
  M5.b notches of 0.1 um between the rows.

Cause
  The Metal5 straps that join the two rows ran inside the 0.72 um gaps
  between bottom plates and touched neither plate, so the upper row's plates
  were joined only to each other and the straps left slots beside the plates.

Fix
  Each strap now overlaps both neighbouring plates (1.1 um wide across a
  0.72 um gap), which ties the upper row to VSS and removes the slots. DRC
  and LVS then pass.
