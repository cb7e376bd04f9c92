Sleep current from a balanced output latch
==========================================

What failed
  With the control's outputs defined (see cosim_reset_pin_low.rst), the sleep
  bench still gave 85 uA at 85 C at typical (37 nA at 27 C).

Cause
  The comparator's NAND output latch found its operating point at the
  balance point, both outputs at 0.61 V, and the kit gates behind it
  conducted from VDD to VSS. Nothing in sleep forced it either way.

Fix
  EN is a third input of the latch's lower NAND, so EN low clears the latch
  and CMP is 0 in sleep. sleep now gives 0.18 uA at tt and 0.91 uA at ff_hot,
  both at 85 C, within the stretch row's 1 uA.

Sleep current with the PA pulsing
=================================

What failed
  The sleep bench held PA_EN low and REFIN quiet, which is not how the IP
  sleeps in use. With PA_EN pulsing at 10 MHz through 50 ohm, the RF bursts
  following it and the reference running, sleep gave 1.54 uA at ff_hot and
  85 C (`signoff sim signoff/weydet.toml sleep --corner ff_hot`, extracted
  detector pair, the other blocks' schematics).

Cause
  PA_EN reached the core while EN was low. Every pulse switched the pin
  buffer and the gates that PA_EN drives in the phases (their input buffer,
  the clock inverter and the hold flip-flop's clock), 0.73 uA at 10 MHz on top
  of the leakage.

Fix
  The PA_EN pin cell is an AND2 with EN, so PA_EN stops at the pin while the
  IP sleeps. The control uses PA_EN only while EN is high (CMP_EN is held
  clear while it is idle), so it loses nothing. The gate delays a rising
  PA_EN by 30 ps more than the old buffer, and a falling one by 11 ps (a
  deck of the two cells alone at typical, 1.2 V and 27 C, each loading a
  buf_2 and 20 fF). The same bench now gives
  0.17 uA at typical, 0.04 uA at ss_cold and 0.82 uA at ff_hot, all at 85 C
  (`signoff sim signoff/weydet.toml sleep --corner CORNER`, one corner a run,
  extracted detector pair). At ff_hot the averages over 0.3 to 0.5 us, 0.5 to
  1.0 us and 1.0 to 1.5 us agree within 3 nA (a copy of that deck with the
  extra measures), so the 1 us window has settled.

  The extracted pair runs the kit's HBT model with self-heating on, and with
  the emitter sinks off in sleep its operating point failed at typical and
  ff_hot. The bench sets the two thermal nodes to zero with a node set, which
  lets the operating point converge.
