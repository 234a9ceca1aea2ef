#!/bin/sh
# ==========================================================================
# run_logic.sh   controller bench and reset test in Icarus
# ==========================================================================
# Prints "failures = N" and "unknown_outputs = N", each from its bench's own
# summary line, or no figure at all and a non-zero status.

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
params=$root/tests/cases/model_typical.txt
seed=1

fail() {
    echo "run_logic: $*" >&2
    exit 1
}

# ---- tools ----
for tool in iverilog vvp; do
    command -v $tool > /dev/null 2>&1 || fail "$tool not found"
done

mkdir -p "$out" || fail "cannot make $out"
cd "$root" || fail "cannot enter $root"

# ---- compile and run one bench ----
# run TOP LOG SOURCES... [-- PLUSARGS...]
run() {
    top=$1
    shift
    sources=""
    while [ $# -gt 0 ] && [ "$1" != "--" ]; do
        sources="$sources $1"
        shift
    done
    [ $# -gt 0 ] && shift
    iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" $sources > "$out/$top.compile.log" 2>&1 \
        || { cat "$out/$top.compile.log" >&2; fail "$top does not compile"; }
    if grep -qi warning "$out/$top.compile.log"; then
        cat "$out/$top.compile.log" >&2
        fail "$top compiles with warnings"
    fi
    # A hung bench ends on its own guard in simulated time, never on a clock.
    vvp -n "$out/$top.vvp" "$@" > "$out/$top.log" 2>&1
    status=$?
    if [ $status -ne 0 ]; then
        tail -n 20 "$out/$top.log" >&2
        fail "$top ended with status $status"
    fi
}

model="model/pt_frontend_model.sv model/pt_disc_model.sv model/pt_channel_model.sv"

[ -f "$params" ] || fail "$params not found"
run tb_logic rtl/pt_ctrl.sv $model tb/tb_logic.sv -- "+model_params=$params" "+noise_seed=$seed"
run tb_reset rtl/pt_ctrl.sv tb/tb_reset.sv

# ---- summary lines ----
# The last line of each bench's own summary form; anything else is an error.
summary() {
    pattern=$1
    log=$2
    n=$(grep -c "$pattern" "$log")
    [ "$n" -eq 1 ] || { tail -n 20 "$log" >&2; fail "$log holds $n summary lines"; }
    grep "$pattern" "$log"
}

line=$(summary '^tb_logic: [0-9][0-9]* checks, [0-9][0-9]* failures$' "$out/tb_logic.log") || exit 1
failures=$(echo "$line" | sed 's/^tb_logic: [0-9]* checks, \([0-9]*\) failures$/\1/')
checks=$(echo "$line" | sed 's/^tb_logic: \([0-9]*\) checks.*/\1/')
[ "$checks" -gt 0 ] || fail "tb_logic made no check"

line=$(summary '^tb_reset: [0-9][0-9]* samples, unknown_outputs [0-9][0-9]*$' "$out/tb_reset.log") || exit 1
unknown=$(echo "$line" | sed 's/^tb_reset: [0-9]* samples, unknown_outputs \([0-9]*\)$/\1/')
samples=$(echo "$line" | sed 's/^tb_reset: \([0-9]*\) samples.*/\1/')
[ "$samples" -gt 0 ] || fail "tb_reset took no sample"

grep '^FAIL' "$out/tb_logic.log" "$out/tb_reset.log" >&2

echo "failures = $failures"
echo "unknown_outputs = $unknown"
