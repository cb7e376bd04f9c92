Follower slew missed at ss_cold
===============================

What failed
  review_follower_slew gave 133 mV/ns at ss_cold against its 150 mV/ns
  (222 at typical, 324 at ff_hot) when sh_slew stepped the follower from
  0.54 V to 0.65 V at every corner.

Cause
  The bench was at fault, not the follower. 0.54 V is the detector's rest at
  ff_hot. At ss_cold the detector rests at 0.216 V, so the fixed levels set
  the follower output about 0.3 V higher than in use. That left the 136u/2u
  source some 0.15 V of headroom at 1.14 V and -40 C (second design review,
  case 5), too little to keep its current.

Fix
  sh_slew now drives both sample-and-holds from the detector pair, with its
  bias, the attenuator and the range nets, at the top of the high range (+6 dBm
  with a 5 ns burst, code 256). Each corner sets its own rest and peak levels,
  and the follower output rests at 0.749 V at ss_cold, so the source keeps
  0.39 V. The follower is unchanged. `signoff sim signoff/weydet.toml sh_slew
  --corner tt,ss_cold,ff_hot`, on the extracted detector pair and the other
  blocks' schematics, gives 222, 259 and 207 mV/ns.

  Note that the hold node moves far more slowly than the follower output
  (21 mV/ns at typical and 15 mV/ns at ss_cold, from copies of the same decks
  that wrote their waveforms). The hold switch and C_SH set that slope, not the
  follower. When HOLD rises after the 5 ns burst, the RF side has held 57% of
  its settled step at typical, 41% at ss_cold and 68% at ff_hot.
