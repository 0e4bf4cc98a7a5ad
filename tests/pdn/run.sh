#!/usr/bin/env bash
# PDN template proof on the built LEFs, then the cases that must fail it

set -u
cd "$(dirname "$0")/../.."
root=$PWD
openroad=${OPENROAD:-openroad}
proof=$root/tests/pdn/proof.tcl
cases=$root/tests/cases/pdn
lef=$root/build/lef
out=build/pdn
summary=$out/summary.txt

mkdir -p "$out"
: > "$summary"
status=0

note() {
  echo "$*" | tee -a "$summary"
}

if ! command -v "$openroad" > /dev/null; then
  note "pdn: $openroad not found"
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
  note "pdn: PDK_ROOT is not set"
  exit 1
fi

# run_case name expect reasons lef...
# expect is pass or fail. A failing case must end with the FAIL summary line,
# and its log must match every line of reasons (extended regular expressions).
run_case() {
  local name=$1 expect=$2 reasons=$3
  shift 3
  local dir=$out/$name
  local lefs
  lefs=$(IFS=:; echo "$*")
  rm -rf "$dir"
  mkdir -p "$dir"

  local start end rc
  start=$(date +%s%N)
  (cd "$dir" && PDN_LEFS=$lefs "$openroad" -exit -no_init "$proof" > proof.log 2>&1)
  rc=$?
  end=$(date +%s%N)
  local seconds
  seconds=$(awk -v ns=$((end - start)) 'BEGIN { printf "%.2f", ns / 1e9 }')

  local line result
  line=$(grep '^pdn proof ' "$dir/proof.log" | tail -n 1)
  if [ "$expect" = pass ]; then
    if [ $rc -eq 0 ] && [[ $line == "pdn proof PASS:"* ]] && ! grep -q '^miss: ' "$dir/proof.log"; then
      result=ok
    else
      result="UNEXPECTED (exit $rc)"
    fi
  else
    if [ $rc -eq 0 ] || [[ $line != "pdn proof FAIL"* ]]; then
      result="UNEXPECTED (exit $rc)"
    else
      result=ok
      while IFS= read -r pattern; do
        if ! grep -Eq -- "$pattern" "$dir/proof.log"; then
          result="UNEXPECTED (no '$pattern' in the log)"
        fi
      done <<< "$reasons"
    fi
  fi
  [ "$result" = ok ] || status=1

  note "$(printf '%-10s %-6s %-6s %5s s  %s' "$name" "$expect" "$result" "$seconds" "$dir/proof.log")"
  note "    lefs: ${*#$root/}"
  note "    ${line:-no summary line}"
}

site=$lef/shale_site.lef
note "$("$openroad" -version 2>&1 | head -n 1 | sed 's/^/openroad /; s/ *$//') with $(basename "$proof"), one folder per case under $out"
note "$(printf '%-10s %-6s %-6s %7s  %s' case expect result time log)"

# real cells
run_case template pass '' "$site" "$lef/sh_tap.lef" "$lef/sh_clkdrv.lef"

# rails too narrow for via2
r2_reasons='PDN-0110.*No via inserted between met2 and met4
^miss: .* met4 stripe at .* dropped
via stacks 0/'
run_case rail026 fail "$r2_reasons" \
  "$site" "$cases/sh_tap_rail026.lef" "$cases/sh_clkdrv_rail026.lef"
run_case rail027 fail "$r2_reasons" \
  "$site" "$cases/sh_tap_rail027.lef" "$cases/sh_clkdrv_rail027.lef"
run_case mixed fail '^miss: rail widths differ' \
  "$site" "$lef/sh_tap.lef" "$cases/sh_clkdrv_rail026.lef"

# unreadable input
run_case missing fail '^miss: cannot read .*/missing/sh_clkdrv\.lef$' \
  "$site" "$lef/sh_tap.lef" "$root/$out/missing/sh_clkdrv.lef"
run_case garbled fail '^miss: cannot read .*sh_clkdrv_garbled\.lef: ODB-0292' \
  "$site" "$lef/sh_tap.lef" "$cases/sh_clkdrv_garbled.lef"

if [ $status -eq 0 ]; then
  note "pdn: template passes and every negative case fails for its reason"
else
  note "pdn: FAILED, see $summary"
fi
exit $status
