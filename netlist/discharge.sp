.subckt discharge rail vss on width=0.3u

* At 0.3 um about 9 uA at 0.5 V with the gate at vka (8.6 to 9.3 uA over the corners at their
* own temperatures), which takes the 10 nF rail down by 0.18 % of vref a microsecond. The long
* channel keeps the current, and so the undershoot in the comparator's delay, bounded.
xmn rail on vss vss sg13_lv_nmos w={width} l=4u ad={width * 0.34e-6} as={width * 0.34e-6} pd={2 * width + 0.68e-6} ps={2 * width + 0.68e-6}

.ends discharge
