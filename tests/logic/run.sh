#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/../.."
work=${SIGNOFF_DIR:-build/test_logic}
mkdir -p "$work"

fail() { echo "test_logic: $*" >&2; exit 1; }

# LINT AND COMPILE
verilator --lint-only -Wall rtl/escflash_test.sv > "$work/lint.log" 2>&1 \
  || { cat "$work/lint.log"; fail "verilator lint of rtl/escflash_test.sv failed"; }
iverilog -g2012 -o "$work/reset.vvp" tests/logic/tb_reset.sv rtl/escflash_test.sv > "$work/reset_compile.log" 2>&1 \
  || { cat "$work/reset_compile.log"; fail "the reset bench does not compile"; }
iverilog -g2012 -o "$work/bench.vvp" model/escflash.sv tests/logic/tb_escflash_test.sv rtl/escflash_test.sv \
  > "$work/bench_compile.log" 2>&1 || { cat "$work/bench_compile.log"; fail "the bench around the model does not compile"; }

failures=0

# figure LOG NAME: the last `NAME = N` of a log, an error if there is none
figure() {
  local value
  value=$(sed -n "s/^$2 = \([0-9]*\)$/\1/p" "$1" | tail -1)
  [ -n "$value" ] || fail "no '$2 = N' in $1"
  echo "$value"
}

# run NAME VVP PLUSARGS...: one simulation; a crash or a bench that ran no check fails it
run() {
  local name=$1 vvp=$2 log="$work/$1.log" checks failed
  shift 2
  vvp -n "$vvp" "$@" > "$log" 2>&1 || { tail -20 "$log"; fail "simulation $name failed"; }
  grep '^FAIL' "$log" | sed "s/^/$name: /"
  checks=$(figure "$log" checks) || exit 1
  failed=$(figure "$log" failures) || exit 1
  if [ "$checks" -eq 0 ]; then
    echo "$name: ran no check"
    failed=$((failed + 1))
  fi
  echo "$name: $checks checks, $failed failed"
  failures=$((failures + failed))
}

# RESET
run reset "$work/reset.vvp"
unknown=$(figure "$work/reset.log" unknown_outputs) || exit 1

# RAMPS AND COUNTS AROUND THE MODEL
run ramp_round "$work/bench.vvp" +params=tests/cases/model_round.params +stimulus=ramp +length=64 +missing=0000
run ramp_missing15 "$work/bench.vvp" +params=tests/cases/logic_missing15.params +stimulus=ramp +length=64 +missing=8000
run dc_saturate "$work/bench.vvp" +params=tests/cases/model_round.params +stimulus=dc +dc=0.0625 +length=300 \
  +again=20 +missing=eeee

echo "failures = $failures"
echo "unknown_outputs = $unknown"
