#!/usr/bin/env bash
# logic bench: lint, tb_mash111, tb_pll_ctrl closed around its core model under Verilator and
# Icarus, the calibration replay of model/calib.py, the trim's preset wait against the pump
# bench's settling (tests/cases/preset_settle.csv), and mash111 in d_cosim.
#
# Runs in a fresh folder, mash111/ under $SIGNOFF_DIR or build/logic. Each failed check counts
# one, and so does a simulator that fails to build or run. The only line with '=' is the last,
# failures = N. Exit status is non-zero only when the bench itself cannot run.
set -u
START=$(date +%s)

ROOT=$(cd "$(dirname "$0")/.." && pwd)
BASE=${SIGNOFF_DIR:-$ROOT/build/logic}
RUN=$BASE/mash111           # this bench's own subfolder, emptied at each call
RTL=$ROOT/logic/rtl/mash111.sv
TB=$ROOT/logic/tb/tb_mash111.sv
WRAP=$ROOT/logic/cosim/mash111_cosim.sv
R=$ROOT/logic/rtl
CTRL="$R/trim_pkg.sv $R/mash111.sv $R/regs.sv $R/seq.sv $R/ringcount.sv $R/bandsearch.sv
      $R/pumptrim.sv $R/lockdet.sv $R/fdivload.sv $R/pll_ctrl.sv"
CTRL_TB="$ROOT/logic/tb/core_model.sv $ROOT/logic/tb/tb_pll_ctrl.sv"
TABLES="tt ss_cold ff_hot"

# tb_pll_ctrl and tb_mash111 at W 6 run for seconds, so their C++ is compiled without
# optimisation to save build time.
NO_OPT='-MAKEFLAGS OPT_FAST=-O0 -MAKEFLAGS OPT_SLOW=-O0 -MAKEFLAGS OPT_GLOBAL=-O0'

info() { printf '%s\n' "$*" | tr '=' ':'; }
die() { info "logic bench cannot run: $*"; exit 2; }

command -v python3 >/dev/null || die "python3 not found"
rm -rf "$RUN"
mkdir -p "$RUN/lint" "$RUN/iv" || die "cannot make $RUN"
cd "$RUN" || die "cannot enter $RUN"

fail=0
bad() { fail=$((fail + 1)); info "FAIL $*"; }

# Expected vectors from the model and the core model's tables, made now (nothing committed).
for w in 6 18; do
    python3 "$ROOT/logic/tb/gen_vectors.py" "$RUN" "$w" || die "model vectors for W $w"
done
if ! python3 "$ROOT/logic/tb/core_tables.py" "$RUN" $TABLES > tables.log 2>&1; then
    bad "ring tables unreadable: $(tail -1 tables.log)"
fi

# The committed trim package must be the one its generator writes from model/loopmodel.py now.
if ! python3 "$ROOT/logic/gen/trim_pkg.py" "$RUN/trim_pkg.sv" > trim.log 2>&1 \
        || ! cmp -s "$RUN/trim_pkg.sv" "$R/trim_pkg.sv"; then
    bad "logic/rtl/trim_pkg.sv is not what logic/gen/trim_pkg.py writes from model/loopmodel.py"
fi

# Icarus in the background (one process), Verilator and the co-simulation in the foreground.
(
    # Icarus takes about 35 us an edge, so the 2^19-edge means at W 18 run under Verilator alone.
    for w in 6 18; do
        long=1; [ "$w" = 18 ] && long=0
        if iverilog -g2012 -Wall -o "iv/tb_w$w.vvp" -P "tb_mash111.W=$w" -P "tb_mash111.LONG=$long" "$RTL" "$TB" \
                > "iv_build_w$w.log" 2>&1; then
            vvp -n "iv/tb_w$w.vvp" > "iv_run_w$w.log" 2>&1
            echo $? > "iv/rc_w$w"
        else
            echo build > "iv/rc_w$w"
        fi
    done
    if iverilog -g2012 -Wall -o iv/tb_ctrl.vvp -s tb_pll_ctrl $CTRL $CTRL_TB > iv_build_ctrl.log 2>&1; then
        vvp -n iv/tb_ctrl.vvp > iv_run_ctrl.log 2>&1
        echo $? > iv/rc_ctrl
    else
        echo build > iv/rc_ctrl
    fi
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
        opt=""; [ "$w" = 6 ] && opt=$NO_OPT
        if verilator --binary --timing --assert --timescale 1ns/1ps -j 1 -GW="$w" \
                --top-module tb_mash111 --Mdir "vl_w$w" -o tb "$RTL" "$TB" $opt \
                > "vl_build_w$w.log" 2>&1; then
            "./vl_w$w/tb" > "vl_run_w$w.log" 2>&1
            echo $? > "vl_w$w/rc"
        else
            mkdir -p "vl_w$w"; echo build > "vl_w$w/rc"
        fi
    done
    if ! verilator --lint-only -Wall --top-module pll_ctrl $CTRL > lint/pll_ctrl.log 2>&1; then
        bad "lint: pll_ctrl (see lint/pll_ctrl.log)"
    fi
    if verilator --binary --timing --assert --timescale 1ps/1ps -j 1 --top-module tb_pll_ctrl \
            --Mdir vl_ctrl -o tb $NO_OPT \
            $CTRL $CTRL_TB > vl_build_ctrl.log 2>&1; then
        ./vl_ctrl/tb > vl_run_ctrl.log 2>&1
        echo $? > vl_ctrl/rc
    else
        mkdir -p vl_ctrl; echo build > vl_ctrl/rc
    fi
else
    for w in 6 18; do mkdir -p "vl_w$w"; echo build > "vl_w$w/rc"; done
    mkdir -p vl_ctrl; echo build > vl_ctrl/rc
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

# tb_pll_ctrl: its own checks, then the calibrations against model/calib.py.
for sim in vl iv; do
    if [ "$sim" = vl ]; then rcf=vl_ctrl/rc; name=Verilator; else rcf=iv/rc_ctrl; name=Icarus; fi
    log=${sim}_run_ctrl.log
    rc=$(cat "$rcf" 2>/dev/null || echo build)
    if [ "$rc" = build ]; then
        bad "$name tb_pll_ctrl: build failed (see ${sim}_build_ctrl.log)"
        continue
    fi
    [ "$rc" = 0 ] || bad "$name tb_pll_ctrl: simulation exit $rc (see $log)"
    done_line=$(grep -E '^tb_done checks [0-9]+ failures [0-9]+ misses [0-9]+$' "$log" | tail -1)
    if [ -z "$done_line" ]; then
        bad "$name tb_pll_ctrl: bench did not finish (see $log)"
        continue
    fi
    set -- $done_line
    fail=$((fail + $5))
    grep -E '^(FAIL|MISS|INFO)' "$log" | head -40 | while read -r ln; do info "$name tb_pll_ctrl: $ln"; done
    info "$name tb_pll_ctrl: $3 checks, $5 failed, $7 listed misses"
    python3 "$ROOT/logic/tb/check_wait.py" "$log" "$ROOT/tests/cases/preset_settle.csv" > "wait_$sim.log" 2>&1
    wait_line=$(grep -E '^wait_done waits [0-9]+ failures [0-9]+$' "wait_$sim.log" | tail -1)
    if [ -z "$wait_line" ]; then
        bad "$name preset wait check could not run (see wait_$sim.log)"
    else
        set -- $wait_line
        fail=$((fail + $5))
        grep -E '^(FAIL|wait:)' "wait_$sim.log" | while read -r ln; do info "$name $ln"; done
    fi
    python3 "$ROOT/logic/tb/check_calib.py" "$log" "$RUN" > "calib_$sim.log" 2>&1
    calib_line=$(grep -E '^calib_done attempts [0-9]+ failures [0-9]+$' "calib_$sim.log" | tail -1)
    if [ -z "$calib_line" ]; then
        bad "$name calibration check could not run (see calib_$sim.log)"
        continue
    fi
    set -- $calib_line
    fail=$((fail + $5))
    grep -E '^(FAIL|calib:)' "calib_$sim.log" | head -20 | while read -r ln; do info "$name $ln"; done
    info "$name calibrations against model/calib.py: $3 compared, $5 failed"
done

cosim_line=$(grep -E '^cosim_result ' cosim.log | tail -1)
if [ "$cosim_rc" != 0 ] || [ -z "$cosim_line" ]; then
    bad "d_cosim test could not run (see cosim.log): $(tail -1 cosim.log)"
else
    set -- $cosim_line
    fail=$((fail + $7))
    grep -E '^(mismatch|P after|fdiv crossing|vlnggen)' cosim.log | while read -r ln; do info "d_cosim: $ln"; done
fi

# CPU of this script and every simulator it waited for: the four figures of bash's `times`, written
# to a file by the shell itself (in a pipe or $( ) it would report a fresh subshell's zeros).
times > times.txt
cpu=$(tr ' ' '\n' < times.txt | sed -E 's/^([0-9]+)m([0-9.]+)s$/\1 \2/' | awk '{s += 60 * $1 + $2} END {printf "%.0f", s}')
info "cpu time: $cpu s"
info "wall time: $(( $(date +%s) - START )) s"
echo "failures = $fail"
exit 0
