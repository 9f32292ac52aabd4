#!/bin/bash
# Run a power-down deck of bias at one corner
# usage, from the project's root after make netlist: run.sh DECK CORNER
set -e
deck=$1 corner=$2
root=$(pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  tt) mos=tt res=typ cap=typ temp=27 vdd=1.2 ;;
  ss_cold) mos=ss res=wcs cap=wcs temp=0 vdd=1.14 ;;
  ff_hot) mos=ff res=bcs cap=bcs temp=70 vdd=1.32 ;;
  *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
esac
out=build/power-down/$(basename "$deck" .sp)-$corner
mkdir -p "$out"

# corner header, then the deck without its title line
{
  echo "* $(basename "$deck") at $corner"
  echo ".lib $models/cornerMOSlv.lib mos_$mos"
  echo ".lib $models/cornerRES.lib res_$res"
  echo ".lib $models/cornerCAP.lib cap_$cap"
  echo ".lib $models/cornerDIO.lib dio_$mos"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  tail -n +2 "$deck"
} > "$out/run.sp"

# kit devices, and includes resolved from the project's root
cat > "$out/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
setcs sourcepath = ( \$sourcepath '$root' )
INIT

echo "run.sh: $deck at $corner in $out"
cd "$out" && ngspice -b run.sp > run.log 2>&1
echo "run.sh: done, $out/run.log"
