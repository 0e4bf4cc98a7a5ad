#!/usr/bin/env bash
# Detailed router pin access on the built LEFs, then the cases that must fail it

set -u
cd "$(dirname "$0")/../.."
root=$PWD

# cells to prove, each read from build/lef/CELL.lef
cells="sh_clkdrv sh_clkdrv_2 sh_dffr sh_dffsr"

openroad=${OPENROAD:-openroad}
threads=2
jobs=$(nproc)
script=$root/tests/pinaccess/access.tcl
cases=$root/tests/cases/pinaccess
lef=$root/build/lef
out=build/pinaccess
summary=$out/summary.txt

mkdir -p "$out"
: > "$summary"
status=0
names=()

note() {
  echo "$*" | tee -a "$summary"
}

if ! command -v "$openroad" > /dev/null; then
  note "pinaccess: $openroad not found"
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
  note "pinaccess: PDK_ROOT is not set"
  exit 1
fi

# start_case name expect reasons cells lef...
# expect is pass or fail. A failing case must end with the FAIL summary line,
# and its log must match every line of reasons (extended regular expressions).
# Cases run side by side, at most one per core, each in its own folder.
start_case() {
  local name=$1 expect=$2 reasons=$3 list=$4
  shift 4
  local dir=$out/$name
  local lefs
  lefs=$(IFS=:; echo "$*")
  rm -rf "$dir"
  mkdir -p "$dir"
  echo "$expect" > "$dir/expect"
  echo "$reasons" > "$dir/reasons"
  echo "${*#$root/}" > "$dir/lefs"
  names+=("$name")

  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
    wait -n
  done
  (
    start=$(date +%s%N)
    cd "$dir" && PINACCESS_LEFS=$lefs PINACCESS_CELLS=$list \
      "$openroad" -threads $threads -exit -no_init "$script" > access.log 2>&1
    echo $? > rc
    end=$(date +%s%N)
    awk -v ns=$((end - start)) 'BEGIN { printf "%.2f\n", ns / 1e9 }' > seconds
  ) &
}

judge_case() {
  local name=$1
  local dir=$out/$name
  local expect rc seconds line result
  expect=$(cat "$dir/expect")
  rc=$(cat "$dir/rc" 2> /dev/null || echo none)
  seconds=$(cat "$dir/seconds" 2> /dev/null || echo -)
  line=$(grep '^pin access ' "$dir/access.log" 2> /dev/null | tail -n 1)

  if [ "$expect" = pass ]; then
    if [ "$rc" = 0 ] && [[ $line == "pin access PASS:"* ]] && ! grep -q '^miss: ' "$dir/access.log"; then
      result=ok
    else
      result="UNEXPECTED (exit $rc)"
    fi
  else
    if [ "$rc" = 0 ] || [ "$rc" = none ] || [[ $line != "pin access FAIL"* ]]; then
      result="UNEXPECTED (exit $rc)"
    else
      result=ok
      while IFS= read -r pattern; do
        if ! grep -Eq -- "$pattern" "$dir/access.log"; then
          result="UNEXPECTED (no '$pattern' in the log)"
        fi
      done < "$dir/reasons"
    fi
  fi
  [ "$result" = ok ] || status=1

  note "$(printf '%-12s %-6s %-6s %5s s  %s' "$name" "$expect" "$result" "$seconds" "$dir/access.log")"
  note "    lefs: $(cat "$dir/lefs")"
  note "    ${line:-no summary line}"
  if [ "$expect" = pass ]; then
    sed -n '/^access points per pin/,/^pin access /p' "$dir/access.log" | grep -v '^pin access ' \
      | sed 's/^/    /' | tee -a "$summary"
  else
    note "    $(grep -m 1 '^miss: ' "$dir/access.log" || echo 'no miss line')"
  fi
}

site=$lef/shale_site.lef
standin=sh_dffr_standin
begin=$(date +%s%N)

# drawn cells side by side, then the stand-in that the cases below are cut from
cell_lefs=()
for cell in $cells; do
  cell_lefs+=("$lef/$cell.lef")
done
start_case cells pass '' "$cells" "$site" "${cell_lefs[@]}"
start_case standin pass '' $standin "$site" "$cases/$standin.lef"

# D with its lower edge on the met3 track, then 0.005 past it
start_case track_edge pass '' $standin "$site" "$cases/${standin}_track_edge.lef"
start_case track_past fail '^miss: r0_sh_dffr_standin_0/D \(R0\) has no access point on the routing grid$
with access points 75/75, on the grid 60/75,' \
  $standin "$site" "$cases/${standin}_track_past.lef"

# pins the router cannot reach from its grid
start_case offgrid fail '^miss: r0_sh_dffr_standin_0/D \(R0\) has no access point on the routing grid$
with access points 75/75, on the grid 60/75,' \
  $standin "$site" "$cases/${standin}_offgrid.lef"
start_case shrunk fail '^\[ERROR DRT-0073\] No access point for r0_sh_dffr_standin_0/D \(sh_dffr_standin\)
^miss: pin_access: DRT-0073' \
  $standin "$site" "$cases/${standin}_shrunk.lef"
start_case obstruction fail '^\[ERROR DRT-0073\] No access point for r0_sh_dffr_standin_0/D \(sh_dffr_standin\)
^miss: pin_access: DRT-0073' \
  $standin "$site" "$cases/${standin}_obstruction.lef"
start_case obs_tight fail '^miss: r0_sh_dffr_standin_0/D \(R0\) has 4 of 4 access points off its pin shapes$
with access points 75/75, on the grid 60/75,' \
  $standin "$site" "$cases/${standin}_obstruction_tight.lef"
start_case keepout fail '^miss: r0_sh_dffr_standin_0/D \(R0\) has no access point with a via up$
with a via up 60/75,' \
  $standin "$site" "$cases/${standin}_keepout.lef"

# unreadable input
start_case missing fail '^miss: cannot read .*/missing/sh_dffr_standin\.lef$' \
  $standin "$site" "$root/$out/missing/$standin.lef"
start_case garbled fail '^miss: cannot read .*/sh_dffr_standin_garbled\.lef: ODB-' \
  $standin "$site" "$cases/${standin}_garbled.lef"
start_case nocell fail '^miss: cannot read: no MACRO sh_nocell in the LEFs read$' \
  "$standin sh_nocell" "$site" "$cases/$standin.lef"

wait
finish=$(date +%s%N)

note "$("$openroad" -version 2>&1 | head -n 1 | sed 's/^/openroad /; s/ *$//') with $(basename "$script"), $threads threads a case, up to $jobs cases at once, one folder per case under $out"
note "$(printf '%-12s %-6s %-6s %7s  %s' case expect result time log)"
for name in "${names[@]}"; do
  judge_case "$name"
done

wall=$(awk -v ns=$((finish - begin)) 'BEGIN { printf "%.1f", ns / 1e9 }')
if [ $status -eq 0 ]; then
  note "pinaccess: every pin reached and every negative case fails for its reason ($wall s)"
else
  note "pinaccess: FAILED, see $summary ($wall s)"
fi
exit $status
