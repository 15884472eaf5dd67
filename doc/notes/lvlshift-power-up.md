# lvlshift: latch state with the input rail up and vka absent

## Symptom

With vka at 0 V, in and inb are both low and both latch pull-downs are off. In `scripts/sim.sh tt benches/blocks/lvlshift.sp` (schematic) a shifter whose vin rose over 8 us ended with out at 0.97 V, between the rails. The same shifter on a 100 ns ramp happened to end low. An enable held high or half-way on vin would start a rail without its reference.

## Fix

xmn_bias (hv, 0.5u/0.45u) pulls b down with its gate on a. As vin rises both latch nodes follow it through the keepers, a turns xmn_bias on first, and the latch settles with a high and out low. It draws no static current, because it is off while a is low and has no drain voltage while a is high. In normal operation it only helps the pull-down already acting on b.

Schematic figures of benches/blocks/lvlshift.sp (`scripts/sim.sh`, and the same deck at the crossings of crossings/witra.toml), which now also ramps vin in 100 ns and in 8 us on two shifters without vka:

| corner | delay_ns | out with vka absent | istatic_na, vka absent |
|---|---|---|---|
| tt, 2.5 V | 3.1 | 0.3 nV | 0.0005 |
| ss, 1.8 V | 5.6 | 14 pV | 0.00001 |
| ff, 3.3 V | 2.3 | 41 nV | 0.07 |
| ss, 0 C, vka 1.14 V, vin 3.3 V | 2.3 | 15 pV | 0.00003 |
| ff, 1.8 V, 70 C, vka 1.14 V | 5.2 | 33 nV | 0.03 |
| ff MOS, wcs passives, 3.3 V, 0 C | 1.9 | 4.7 nV | 0.003 |
| ss MOS, bcs passives, 1.8 V, 70 C | 6.8 | 2.9 nV | 0.001 |

The complementary output outb then sits at vin, so a lockout switch driven from outb is off with vka absent.

## vka lost while the latch holds out high

This case is not fixed. When vka falls with in high, both pull-downs turn off and the latch keeps out high, so the rails stay enabled without a reference. We tried a sense on vin in a prototype (run folder only): an hv NMOS gated by vka holds a node low, a wide hv PMOS with its gate at vin leaks it high once vka is gone, and that node pulls b low. With vka dropping at 5 us, out was released within 5 ms only at ff. At tt and ss it was still high after 5 ms. A working sense needs a bias on vin of a few nA that exists without vka, which the macro does not have yet.
