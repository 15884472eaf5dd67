# ref: zero-current state in DC analyses

The reference's start-up injector (xmkick) is released when xmkick_up pulls its gate node
(kick) high, and kick is pulled low only by xmkick_rst while en is low. When en rises, the
charge on kick keeps the injector on until the core runs, so every transient start works
(benches/startup.sp, schematic). In a DC operating point kick has no path to vss with en
high, so the zero-current core with kick high is a valid solution too.

- Symptom: the trim search's first operating point landed in that state at tt and ff
  (vref 2.8 mV and 7.2 mV, `signoff sim signoff/witra.toml model --corner tt`, schematic),
  and the deck voided its run as it should.
- The same happened at ff with code 12 after a trim step, with nodesets on the core's bias
  nodes alone: the core sat at a few nA with the buffer's output stage off (vref 7.3 mV,
  trim search of `signoff sim signoff/witra.toml cycle --corner ff`, schematic).
- Fix in the benches: benches/fixture.inc sets nodesets on the core's bias nodes, the start-up
  nodes, the buffer and its feedback tap, vref and both rails, so Newton starts near the
  running state. The same ff operating point then converges to vref 0.501 V. The void check
  stays in place.
- Fix in the circuit: xrkick, a 10 Mohm rhigh pull-down on kick, holds the injector on in DC
  while the core is dead, and xmkick_up (now four units of xmp2) overrides it once the core
  runs, so kick sits at 1.17 V. Without any nodeset the operating point now lands on the running
  core at tt, ss and ff (vref 0.4999, 0.5346 and 0.4771 V at code 8, schematic, single
  operating points of the reference alone). The pull-down costs about 0.12 uA from vka while
  the reference runs and nothing in power-down. The startup bench still passes, and still
  fails with the injector cut.
