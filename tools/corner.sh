#!/usr/bin/env bash
# Prints the ngspice lines that load the kit's device models, the temperature and the
# parameters of one of the locked corners (signoff/kaumix.limits.toml) or of a crossing, for
# block benches that run outside signoff. signoff writes its own header for the benches that it runs.
# usage: tools/corner.sh CORNER [temp=T] [vdd=V]   (CORNER: one of the names below)
set -euo pipefail
corner=${1:?corner}; shift || true
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  # the locked corners (signoff/kaumix.limits.toml)
  tt)        mos=tt; res=typ; hbt=typ; vdd=3.3; temp=27;  vlogic=1.2 ;;
  slow_cold) mos=ss; res=wcs; hbt=wcs; vdd=3.0; temp=-40; vlogic=1.08 ;;
  fast_hot)  mos=ff; res=bcs; hbt=bcs; vdd=3.6; temp=85;  vlogic=1.32 ;;
  # crossings of the specification's ranges (make crossings); slow and cold is slow_cold itself.
  # res stands for the passives, rppd, rhigh and cap_cmim together; vlogic follows the MOS corner.
  fast_hot_3v0)         mos=ff; res=bcs; hbt=bcs; vdd=3.0; temp=85;  vlogic=1.32 ;;
  pas_wcs_hbt_bcs_cold) mos=tt; res=wcs; hbt=bcs; vdd=3.0; temp=-40; vlogic=1.2 ;;
  pas_wcs_hbt_bcs_hot)  mos=tt; res=wcs; hbt=bcs; vdd=3.6; temp=85;  vlogic=1.2 ;;
  pas_bcs_hbt_wcs_cold) mos=tt; res=bcs; hbt=wcs; vdd=3.0; temp=-40; vlogic=1.2 ;;
  pas_bcs_hbt_wcs_hot)  mos=tt; res=bcs; hbt=wcs; vdd=3.6; temp=85;  vlogic=1.2 ;;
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
.lib $m/cornerRES.lib res_$res
.lib $m/cornerCAP.lib cap_$res
.lib $m/cornerHBT.lib hbt_$hbt
.lib $m/cornerDIO.lib dio_$mos
.include $m/sg13g2_bondpad.lib
.option seed=1
.temp $temp
.param vdd=$vdd
.param vlogic=$vlogic
EOT
