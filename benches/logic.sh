#!/usr/bin/env bash
# logic bench (signoff/pll.toml, no_corners): the SystemVerilog logic under Verilator and Icarus.
#
#   lint       verilator --lint-only -Wall: mash111 at W 6 and 18, the d_cosim wrapper
#   tb_mash111 known answers and cycle-by-cycle agreement with model/mash111.py, W 6 and 18,
#              built and run under Verilator (--binary --timing) and Icarus (-g2012)
#   assertion  the saturation warning must fire in the saturating cases, the range error never
#   cosim      mash111 built by `ngspice vlnggen` and run in d_cosim (logic/cosim/test_cosim.py)
#
# Runs in a fresh folder: mash111/ under $SIGNOFF_DIR when set, else under build/logic. Each failed check counts one;
# a simulator that fails to build or run counts one and is named. The only line with '=' is the
# last: failures = N. Exit status is non-zero only when the bench itself cannot run.
set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
BASE=${SIGNOFF_DIR:-$ROOT/build/logic}
RUN=$BASE/mash111           # this bench's own subfolder, emptied at each call
RTL=$ROOT/logic/rtl/mash111.sv
TB=$ROOT/logic/tb/tb_mash111.sv
WRAP=$ROOT/logic/cosim/mash111_cosim.sv

info() { printf '%s\n' "$*" | tr '=' ':'; }
die() { info "logic bench cannot run: $*"; exit 2; }

command -v python3 >/dev/null || die "python3 not found"
rm -rf "$RUN"
mkdir -p "$RUN/lint" "$RUN/iv" || die "cannot make $RUN"
cd "$RUN" || die "cannot enter $RUN"

fail=0
bad() { fail=$((fail + 1)); info "FAIL $*"; }

# Expected vectors from the model, made now (nothing committed).
for w in 6 18; do
    python3 "$ROOT/logic/tb/gen_vectors.py" "$RUN" "$w" || die "model vectors for W $w"
done

# Icarus in the background (one process), Verilator and the co-simulation in the foreground.
(
    for w in 6 18; do
        if iverilog -g2012 -Wall -o "iv/tb_w$w.vvp" -P "tb_mash111.W=$w" "$RTL" "$TB" \
                > "iv_build_w$w.log" 2>&1; then
            vvp -n "iv/tb_w$w.vvp" > "iv_run_w$w.log" 2>&1
            echo $? > "iv/rc_w$w"
        else
            echo build > "iv/rc_w$w"
        fi
    done
) &
ivpid=$!

if command -v verilator >/dev/null; then
    for spec in "6 $RTL" "18 $RTL" "6 $WRAP $RTL"; do
        set -- $spec
        w=$1; shift
        top=$(basename "$1" .sv)
        if ! verilator --lint-only -Wall -GW="$w" --top-module "$top" "$@" \
                > "lint/${top}_w$w.log" 2>&1; then
            bad "lint: $top W $w (see lint/${top}_w$w.log)"
        fi
    done
    for w in 6 18; do
        if verilator --binary --timing --assert --timescale 1ns/1ps -j 1 -GW="$w" \
                --top-module tb_mash111 --Mdir "vl_w$w" -o tb "$RTL" "$TB" \
                > "vl_build_w$w.log" 2>&1; then
            "./vl_w$w/tb" > "vl_run_w$w.log" 2>&1
            echo $? > "vl_w$w/rc"
        else
            mkdir -p "vl_w$w"; echo build > "vl_w$w/rc"
        fi
    done
else
    for w in 6 18; do mkdir -p "vl_w$w"; echo build > "vl_w$w/rc"; done
    bad "verilator not found"
fi

python3 "$ROOT/logic/cosim/test_cosim.py" "$RUN/cosim" 22 16 mash3 1 0 0 > cosim.log 2>&1
cosim_rc=$?

wait "$ivpid"

# Read each simulator's run: its last line "tb_done W w checks n failures m".
for sim in vl iv; do
    for w in 6 18; do
        if [ "$sim" = vl ]; then rcf="vl_w$w/rc"; name="Verilator"; else rcf="iv/rc_w$w"; name="Icarus"; fi
        log="${sim}_run_w$w.log"
        rc=$(cat "$rcf" 2>/dev/null || echo build)
        if [ "$rc" = build ]; then
            bad "$name W $w: build failed (see ${sim}_build_w$w.log)"
            continue
        fi
        [ "$rc" = 0 ] || bad "$name W $w: simulation exit $rc (see $log)"
        done_line=$(grep -E '^tb_done W [0-9]+ checks [0-9]+ failures [0-9]+$' "$log" | tail -1)
        if [ -z "$done_line" ]; then
            bad "$name W $w: bench did not finish (see $log)"
            continue
        fi
        set -- $done_line
        checks=$5; nf=$7
        fail=$((fail + nf))
        grep '^FAIL' "$log" | head -20 | while read -r ln; do info "$name W $w: $ln"; done
        # The simulation-only assertions are compiled in: the clamp warning fires in the
        # saturating cases, the range error never.
        grep -q 'P saturated' "$log" || bad "$name W $w: saturation assertion never fired"
        if grep -q 'outside 1..14' "$log"; then bad "$name W $w: P range assertion failed"; fi
        info "$name W $w: $checks checks, $nf failed"
    done
done

cosim_line=$(grep -E '^cosim_result ' cosim.log | tail -1)
if [ "$cosim_rc" != 0 ] || [ -z "$cosim_line" ]; then
    bad "d_cosim test could not run (see cosim.log): $(tail -1 cosim.log)"
else
    set -- $cosim_line
    fail=$((fail + $7))
    grep -E '^(mismatch|P after|fdiv crossing|vlnggen)' cosim.log | while read -r ln; do info "d_cosim: $ln"; done
fi

echo "failures = $fail"
exit 0
