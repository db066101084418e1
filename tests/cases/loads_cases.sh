#!/usr/bin/env bash
# Writes the regular load-ratio cases for tests/test_load_ratio.py:
# loads_NAME.spice with the diode and cross-coupled widths of each side.
# loads_split.spice and loads_no_cross.spice are written by hand.
set -euo pipefail
cd "$(dirname "$0")"

case_file() {  # name, description, left diode, left cross, right diode, right cross, right cross length
  cat > "loads_$1.spice" <<CASE
* Preamplifier loads for the tests of scripts/load_ratio.py: $2
* (written by tests/cases/loads_cases.sh)
.subckt comparator VDDA VSSA INP INN
xmdiodel outl outl vddp VDDA sg13_lv_pmos w=$3 l=0.3u ng=5
xmdioder outr outr vddp VDDA sg13_lv_pmos w=$5 l=0.3u ng=5
xmcrossl outl outr vddp VDDA sg13_lv_pmos w=$4 l=0.3u ng=4
xmcrossr outr outl vddp VDDA sg13_lv_pmos w=$6 l=${7:-0.3u} ng=4
* a diode-connected bias PMOS that is not a load
xmbias pbias pbias vddp VDDA sg13_lv_pmos w=0.875u l=1u ng=1
xmbleedl outl pbias vddp VDDA sg13_lv_pmos w=3u l=1u ng=5
xmbleedr outr pbias vddp VDDA sg13_lv_pmos w=3u l=1u ng=5
xminl outl INP cs VSSA sg13_lv_nmos w=16u l=6u ng=2
xminr outr INN cs VSSA sg13_lv_nmos w=16u l=6u ng=2
.ends comparator
CASE
}

case_file ratio_08 "W2 = 0.8 W1 on both sides" 5u 4u 5u 4u
case_file ratio_third "W2 = W1/3 on both sides" 1.5u 0.5u 1.5u 0.5u
case_file left_half "0.8 on the right, 0.4 on the left" 5u 2u 5u 4u
case_file right_half "0.8 on the left, 0.4 on the right" 5u 4u 5u 2u
case_file swapped "diode and cross-coupled widths exchanged (1.25)" 4u 5u 4u 5u
case_file lengths "0.8 in width, but the right cross-coupled load is twice as long" 5u 4u 5u 4u 0.6u
case_file garbled "an unreadable width" 5u 4u 5u 4x0u
