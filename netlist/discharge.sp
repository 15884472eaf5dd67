.subckt discharge rail vss on

* About 9 uA at 0.5 V with the gate at vka (8.6 to 9.3 uA over the corners at their own
* temperatures), which takes the 10 nF rail down by 0.18 % of vref a microsecond. The long
* channel keeps the current, and so the undershoot in the comparator's delay, bounded.
xmn rail on vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends discharge
