Wake slowed by the follower sources
===================================

What failed
  wake gave 1.6 us at typical and ss_cold once the real sample-and-holds
  loaded VBP, close to the 2 us limit.

Cause
  The two 136u/2u follower sources put several pF on VBP, and a single 5 uA
  reference branch could not slew the line down from VDD in time.

Fix
  The PMOS reference runs at 20 uA (four NMOS units feed it). wake is back to
  0.96 us at typical and 1.11 us at ss_cold.
