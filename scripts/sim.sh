#!/bin/bash
# Block bench outside signoff: sim.sh CORNER DECK RUNDIR NETLIST... [-- name=value ...]
# with VDD=, TEMP= and VKA= overriding the corner's own values, and MISMATCH=1 with SEED=N
# for one mismatch sample (the kit's own MOS and resistor mismatch libraries).
set -e
corner=$1; deck=$(readlink -f $2); rundir=$3; shift 3
nets=(); while [ $# -gt 0 ] && [ "$1" != "--" ]; do nets+=("$(readlink -f $1)"); shift; done
[ "$1" == "--" ] && shift
case $corner in
 tt) mos=mos_tt; res=res_typ; cap=cap_typ; hbt=hbt_typ; v=2.5; t=27; k=1.2;;
 ss) mos=mos_ss; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; v=1.8; t=0; k=1.14;;
 ff) mos=mos_ff; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; v=3.3; t=70; k=1.26;;
 *) echo "unknown corner $corner"; exit 2;;
esac
v=${VDD:-$v}; t=${TEMP:-$t}; k=${VKA:-$k}
seed=${SEED:-1}
[ "${MISMATCH:-0}" == "1" ] && { mos=${mos}_mismatch; res=${res}_mismatch; }
M=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
mkdir -p $rundir; cd $rundir
cat > .spiceinit <<EOI
set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
EOI
{
echo "* run at $corner, $v V, $t C, $mos, $res, seed $seed"
echo ".lib $M/cornerMOSlv.lib $mos"
echo ".lib $M/cornerMOShv.lib $mos"
echo ".lib $M/cornerRES.lib $res"
echo ".lib $M/cornerCAP.lib $cap"
echo ".lib $M/cornerHBT.lib $hbt"
echo ".lib $M/cornerDIO.lib dio_tt"
echo ".option seed=$seed"
echo ".temp $t"
echo ".param vdd=$v"
echo ".param vka=$k"
for p in "$@"; do echo ".param $p"; done
for n in "${nets[@]}"; do echo ".include $n"; done
grep -v -i '^\s*\.end\s*$' $deck | sed '1s/^/* /'
echo ".end"
} > run.sp
ngspice -b run.sp > run.log 2>&1 || { echo "ngspice failed, see $rundir/run.log"; tail -20 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
