#!/usr/bin/env bash
# The tools that come with the machine image: each must be on PATH at a
# version we know works (TOOLCHAIN.md). One line per tool that is missing
# or too old; exit 1 if any is. Used by .ci/run, `make test` and `make library`.
# Versions are read with each tool's cheapest way to print one, with no
# start-up file from HOME and no display.
set -uo pipefail

# tool, minimum, command printing the version, pattern whose first match is it
CHECKS=(
  "magic|8.3.629|magic --version|[0-9]+\.[0-9]+\.[0-9]+"
  "netgen|1.5.321|netgen -batch quit|Netgen [0-9]+\.[0-9]+\.[0-9]+"
  "ngspice|45|ngspice -v|ngspice-[0-9]+(\.[0-9]+)*"
  "klayout|0.30|klayout -v|KLayout [0-9]+\.[0-9]+(\.[0-9]+)?"
  "openroad|26Q2|openroad -version|[0-9]+Q[0-9]"
  "sta|3.1.0|sta -version|[0-9]+\.[0-9]+\.[0-9]+"
  "yosys|0.69|yosys -V|Yosys [0-9]+\.[0-9]+"
  "iverilog|13.0|iverilog -V|version [0-9]+\.[0-9]+"
  "vvp|13.0|vvp -V|version [0-9]+\.[0-9]+"
)

# "26Q2" -> "26.2": OpenROAD numbers its releases by year and quarter.
norm() { sed -E 's/^[^0-9]*//; s/Q/./' <<<"$1"; }

# true when version $1 >= $2 (numeric, field by field)
at_least() {
  local IFS=.
  local -a a=($1) b=($2)
  local i n=$(( ${#a[@]} > ${#b[@]} ? ${#a[@]} : ${#b[@]} ))
  for ((i = 0; i < n; i++)); do
    local x=$((10#${a[i]:-0})) y=$((10#${b[i]:-0}))
    ((x > y)) && return 0
    ((x < y)) && return 1
  done
  return 0
}

empty_home=$(mktemp -d)
trap 'rm -rf "$empty_home"' EXIT
bad=0
for c in "${CHECKS[@]}"; do
  IFS='|' read -r tool min cmd pattern <<<"$c"
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "tools: $tool is missing (not on PATH; need $min or newer)"
    bad=1
    continue
  fi
  text=$(cd "$empty_home" && HOME="$empty_home" DISPLAY= timeout 60 $cmd </dev/null 2>&1 | head -n 20)
  found=$(grep -oE "$pattern" <<<"$text" | head -n 1)
  ver=$(norm "$found")
  if [[ -z $ver ]]; then
    echo "tools: $tool at $(command -v "$tool") printed no version with '$cmd' (need $min or newer)"
    bad=1
  elif ! at_least "$ver" "$(norm "$min")"; then
    echo "tools: $tool $found is below the minimum $min ($(command -v "$tool"))"
    bad=1
  elif [[ -n ${OVIS_TOOLS_VERBOSE:-} ]]; then
    echo "tools: $tool $found (>= $min)"
  fi
done
exit $bad
