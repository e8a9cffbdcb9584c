#!/usr/bin/env bash
# Prints the ngspice lines that load the kit's device models, the temperature and the
# parameters of one of the locked corners (signoff/kaumix.limits.toml), for block benches
# that run outside signoff. signoff writes its own header for the benches that it runs.
# usage: tools/corner.sh tt|slow_cold|fast_hot [temp=T] [vdd=V]
set -euo pipefail
corner=${1:?corner}; shift || true
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  tt)        mos=tt; pas=typ; dio=tt; vdd=3.3; temp=27;  vlogic=1.2 ;;
  slow_cold) mos=ss; pas=wcs; dio=ss; vdd=3.0; temp=-40; vlogic=1.08 ;;
  fast_hot)  mos=ff; pas=bcs; dio=ff; vdd=3.6; temp=85;  vlogic=1.32 ;;
  *) echo "tools/corner.sh: unknown corner $corner" >&2; exit 2 ;;
esac
for kv in "$@"; do
  case $kv in
    temp=*) temp=${kv#temp=} ;;
    vdd=*) vdd=${kv#vdd=} ;;
    *) echo "tools/corner.sh: unknown setting $kv" >&2; exit 2 ;;
  esac
done
cat <<EOT
.lib $m/cornerMOSlv.lib mos_$mos
.lib $m/cornerMOShv.lib mos_$mos
.lib $m/cornerRES.lib res_$pas
.lib $m/cornerCAP.lib cap_$pas
.lib $m/cornerHBT.lib hbt_$pas
.lib $m/cornerDIO.lib dio_$dio
.include $m/sg13g2_bondpad.lib
.option seed=1
.temp $temp
.param vdd=$vdd
.param vlogic=$vlogic
EOT
