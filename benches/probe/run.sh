#!/usr/bin/env bash
# Runs the probe decks of benches/probe/ with ngspice on one cell netlist, one folder a run, and has
# tables.py judge the results and write the tables of the first-cell probe report to OUT/tables.md.
#
# Usage: bash benches/probe/run.sh [--netlist PATH] [--cell NAME] [--out DIR] [--jobs N] [CASE ...]
#   CASE: rails, chain, ck_width, dr1, ei_early, pin_energy, hand (default: all seven).
#   Defaults: --netlist cells/crdl_xor2/crdl_xor2.cdl (the pre-layout hand CDL), --cell crdl_xor2,
#   --jobs 4 (ngspice runs at once, each with one thread); --out build/probe/prelayout for a netlist
#   under cells/, build/probe/extracted for one under build/extracted/; any other netlist needs --out.
# Needs PDK_ROOT (the folder that holds ihp-sg13g2) and ngspice on PATH.
# One thread a run: OMP_NUM_THREADS=1, and `set num_threads=1` after the kit's .spiceinit, as ngspice
# sets its OpenMP threads from num_threads (2 unless set) whatever OMP_NUM_THREADS says.
# The netlist is copied into OUT first; every run includes that copy.
# Each run gets its own folder OUT/NAME/: the kit's .spiceinit, deck.sp and chain_state.inc with
# CELL_NETLIST, CELL_NAME and DRIVER_NAME substituted, params.inc (its first line names the corner;
# then the corner libraries, .temp, .param vdd, th and the run's parameters), ngspice.log, and, when
# ngspice succeeds, meas.txt: a 'name value' line for each .meas of the deck, 'failed' where the log
# has no value ('none' for opt_* measures, which record events that may not happen).
# Corners: typ = mos_tt, 25 C, 1.2 V; slow = mos_ss, 125 C, 1.08 V.
# Chain-state decks are run again with vp set to the cell under test's precharge level lvl until
# tables.py finds it settled (within 1 mV), at most 6 runs; ei_early's late runs correct bshift, at
# most 4 runs. The rules (void runs, delays outside CK low, missing or failed measures, settlement,
# hand-check bands) are tables.py's; the exit status is its: 1 when any run breaks one.
# dr1 derives two variants of the netlist by sed (see dr1.sp) into each of its run folders, cell.sp.
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
cmd="bash benches/probe/run.sh${*:+ $*}"
all=(rails chain ck_width dr1 ei_early pin_energy hand)
netlist=cells/crdl_xor2/crdl_xor2.cdl cell=crdl_xor2 maxjobs=4 out="" cases=()
while (($#)); do
  case $1 in
    --netlist) netlist=$2; shift 2 ;;
    --cell) cell=$2; shift 2 ;;
    --out) out=$2; shift 2 ;;
    --jobs) maxjobs=$2; shift 2 ;;
    rails | chain | ck_width | dr1 | ei_early | pin_energy | hand) cases+=("$1"); shift ;;
    *) echo "run.sh: unknown argument '$1' (see the header of $0)" >&2; exit 2 ;;
  esac
done
((${#cases[@]})) || cases=("${all[@]}")
want() { [[ " ${cases[*]} " == *" $1 "* ]]; }
[[ -n ${PDK_ROOT:-} ]] || { echo "run.sh: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2; exit 1; }
[[ $netlist == /* ]] || netlist=$root/$netlist
[[ -f $netlist ]] || { echo "run.sh: no netlist $netlist" >&2; exit 1; }
if [[ -z $out ]]; then
  case ${netlist#"$root"/} in
    cells/*) out=build/probe/prelayout ;;
    build/extracted/*) out=build/probe/extracted ;;
    *) echo "run.sh: give --out for a netlist outside cells/ and build/extracted/" >&2; exit 2 ;;
  esac
fi
[[ $out == /* ]] || out=$root/$out
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
mkdir -p "$out"
# every run includes a copy taken now, so tables.md's sha256 is that of what was simulated
given=${netlist#"$root"/}
cp "$netlist" "$out/${netlist##*/}" && netlist=$out/${netlist##*/} || exit 1
declare -A corner=([typ]="mos_tt 25 1.2" [slow]="mos_ss 125 1.08")
widths="0.5n 1n 2.5n 10n 50n"
vectors="00 01 10 11"

py() { python3 "$here/tables.py" "$@"; }

# variant KIND FILE: the netlist with MP3/MP4 as sg13_lv_pmos l=0.13u (lvp) or without the hold stack
# MN6/MN7 (nohold), as subckt CELL_v, after an .include of the netlist as given (the drivers' cell).
# MP3/MP4 are the sg13_hv_pmos with EO as drain or source; MN6 is the sg13_lv_nmos with EO as drain or
# source and X or X_N as gate, its other terminal the stack's inner node, which MN7 shares.
variant() {
  local v=$1 f=$2 sedx h n0 n1
  case $v in
    lvp) sedx='/^X\S*\s+(EO\s+\S+\s+\S+|\S+\s+\S+\s+EO)\s+\S+\s+sg13_hv_pmos\s/{s/sg13_hv_pmos/sg13_lv_pmos/;s/\sl=\S+/ l=0.13u/}' ;;
    nohold)
      h=$(awk '$6 == "sg13_lv_nmos" && ($3 == "X" || $3 == "X_N") && ($2 == "EO" || $4 == "EO") {
        print ($2 == "EO" ? $4 : $2); n++ } END { if (n != 1) exit 1 }' "$netlist") || {
        echo "run.sh: no single hold device (EO to an inner node, gate X or X_N) in $netlist" >&2; return 1; }
      sedx="/^X\S*\s+($h(\s+\S+){3}|(\S+\s+){2}$h\s+\S+)\s+sg13_lv_nmos\s/d; /^C\S*\s+(\S+\s+)?$h\s/d" ;;
  esac
  { echo "* written by run.sh for dr1: $v variant of $netlist as subckt ${cell}_$v"
    echo ".include $netlist"
    sed -E -e "s/^(\.subckt\s+)$cell(\s)/\1${cell}_$v\2/I" -e "s/^(\.ends\s+)$cell\s*$/\1${cell}_$v/I" \
      -e "$sedx" "$netlist"; } >"$f"
  n0=$(grep -cE '^X' "$netlist") n1=$(grep -cE '^X' "$f")
  case $v in
    lvp) [[ $(grep -cE '^X\S*\s.*\ssg13_lv_pmos\s' "$f") == 2 && $n1 == "$n0" ]] ;;
    nohold) [[ $((n0 - n1)) == 2 ]] ;;
  esac || { echo "run.sh: the $v variant of $netlist did not change exactly two device lines" >&2; return 1; }
}

# run_deck NAME DECK CORNER 'PARAMS' [VARIANT]: one ngspice run in OUT/NAME/. Returns 1 if ngspice fails.
run_deck() {
  local name=$1 deck=$2 c=$3 params=$4 v=${5:-drawn} dir=$out/$1 lib temp vdd m val cn=$netlist cc=$cell
  read -r lib temp vdd <<<"${corner[$c]}"
  rm -rf "$dir" && mkdir -p "$dir"
  cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$dir/"
  echo "set num_threads=1" >>"$dir/.spiceinit"
  if [[ $v != drawn ]]; then
    variant "$v" "$dir/cell.sp" || return 1
    cn=$dir/cell.sp cc=${cell}_$v
  fi
  sed -e "s|CELL_NETLIST|$cn|" -e "s|CELL_NAME|$cc|g" -e "s|DRIVER_NAME|$cell|g" "$here/$deck" >"$dir/deck.sp"
  sed -e "s|CELL_NAME|$cc|g" -e "s|DRIVER_NAME|$cell|g" "$here/chain_state.inc" >"$dir/chain_state.inc"
  printf '* written by run.sh: run %s, corner %s, netlist %s\n.lib cornerMOSlv.lib %s\n.lib cornerMOShv.lib %s\n.temp %s\n.param vdd=%s %s\n' \
    "$name" "$c" "$cn" "$lib" "$lib" "$temp" "$vdd" "$params" >"$dir/params.inc"
  (cd "$dir" && ngspice -b deck.sp >ngspice.log 2>&1) || return 1
  for m in $(awk 'tolower($1) == ".meas" { print tolower($3) }' "$dir/deck.sp"); do
    val=$(awk -v k="$m" '$1 == k && $2 == "=" { print $3; exit }' "$dir/ngspice.log")
    [[ -z $val ]] && { [[ $m == opt_* ]] && val=none || val=failed; }
    echo "$m $val"
  done >"$dir/meas.txt.part" && mv "$dir/meas.txt.part" "$dir/meas.txt"
}

# iterate NAME DECK CORNER TH [VARIANT]: a chain-state deck, run again with vp = lvl until tables.py
# finds it settled; at most 6 runs (tables.py reports a run left unsettled).
iterate() {
  local name=$1 deck=$2 c=$3 th=$4 v=${5:-drawn} vp next i
  vp=$(awk -v v="${corner[$c]##* }" 'BEGIN { printf "%.4f", v / 2 }')
  for i in 1 2 3 4 5 6; do
    run_deck "$name" "$deck" "$c" "th=$th vp=$vp" "$v" || return 1
    next=$(py vp "$out/$name") || return 1
    echo "run $i: vp $vp -> $next" >>"$out/$name.iterations"
    [[ $next == settled ]] && break
    vp=$next
  done
  mv "$out/$name.iterations" "$out/$name/iterations"
}

# ei_vector AB VP: ei_early for one vector, B held at its precharge level, then B late.
ei_vector() {
  local v=$1 vp=$2 n=ei_early_$1 bs i
  run_deck "${n}_held" ei_early.sp typ "th=2.5n vp=$vp va=${v:0:1} vb=${v:1:1} bshift=0 bstop={2*per+th/2}" || return 1
  bs=$(py bshift "$out/${n}_held") || return 1
  for i in 1 2 3 4; do
    run_deck "${n}_late" ei_early.sp typ "th=2.5n vp=$vp va=${v:0:1} vb=${v:1:1} bshift=$bs bstop=1" || return 1
    bs=$(py bshift "$out/${n}_late") || return 1
    [[ $bs == settled ]] && break
  done
}

# hand CORNER: the hand-check decks, after the chain at that corner has settled.
hand() {
  local c=$1 vp
  local cx v0
  vp=$(py value "$out/chain_$c" vp) || return 1
  run_deck "hand_ipass_$c" hand_ipass.sp "$c" "th=2.5n vp=$vp vg=$(py value "$out/chain_$c" g)"
  run_deck "hand_cnode_$c" hand_cnode.sp "$c" "th=2.5n vp=$vp" || return 1
  cx=$(py value "$out/hand_cnode_$c" c_pre) && v0=$(py value "$out/chain_$c" sh) || return 1
  run_deck "hand_diode_$c" hand_diode.sp "$c" "th=2.5n cx=$cx v0=$v0"
}

chain_group() {
  local c=$1 vp v
  iterate "chain_$c" chain.sp "$c" 2.5n || return 1
  want hand && hand "$c"
  [[ $c == typ ]] || return 0
  vp=$(py value "$out/chain_typ" vp) || return 1
  if want pin_energy; then
    run_deck pin_energy pin_energy.sp typ "th=2.5n vp=$vp"
    run_deck cgate cgate.sp typ "th=2.5n vp=$vp"
  fi
  if want ei_early; then
    for v in $vectors; do ei_vector "$v" "$vp"; done
  fi
}

spawn() {
  while (($(jobs -rp | wc -l) >= maxjobs)); do wait -n; done
  "$@" &
}

rm -f "$out"/*.iterations
if want dr1; then
  for w in 50n 2.5n; do
    for v in drawn lvp nohold; do
      for c in slow typ; do spawn iterate "dr1_${v}_${c}_$w" dr1.sp "$c" "$w" "$v"; done
    done
  done
fi
if want ck_width; then
  for w in $(tr ' ' '\n' <<<"$widths" | tac); do
    for c in slow typ; do spawn iterate "ck_width_${c}_$w" ck_width.sp "$c" "$w"; done
  done
fi
if want chain || want pin_energy || want ei_early || want hand; then spawn chain_group typ; fi
if want chain || want hand; then spawn chain_group slow; fi
if want rails; then
  for v in $vectors; do spawn run_deck "rails_$v" rails.sp typ "th=2.5n va=${v:0:1} vb=${v:1:1}"; done
fi
wait

cd "$root" && py tables "$out" "$cmd" "$given" "$cell" "${cases[@]}"
