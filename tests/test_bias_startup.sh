#!/usr/bin/env bash
# known answers and refusals of the bias start-up deck, on a stand-in bias cell
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/tests/bias_startup
mkdir -p "$work"
tclsh "$root/tools/headers.tcl" "$work/headers"
tclsh "$root/tools/spiceinit.tcl" "$work"
cd "$work"
deck=$root/benches/bias_startup.sp
passed=0
failed=0

run() { # name tau1 tau2 tau3 ok_level cell_file
    sed -e "s/{TAU1}/$2/; s/{TAU2}/$3/; s/{TAU3}/$4/; s/OKLEVEL/$5/" "$root/tests/cases/bias_startup/stub.spice" > "stub_$1.spice"
    { head -n 1 "$deck"; echo ".include $work/headers/tt.header"; echo ".include $6"; tail -n +2 "$deck"; } > "deck_$1.sp"
    ngspice -b "deck_$1.sp" > "$1.log" 2>&1
    grep -E '^(ok_us|settle_us) = ' "$1.log" | awk '{print $3}' | tr '\n' ' '
}

figures() { # name pattern: the values printed under the names that match, in order
    grep -E "^($2) = " "$1.log" | awk '{print $3}' | tr '\n' ' '
}

check() { # name got expected...
    local name=$1 got=$2
    shift 2
    if python3 -c "import sys; g=[float(x) for x in sys.argv[1].split()]; e=[float(x) for x in sys.argv[2:]]; sys.exit(0 if len(g)==len(e) and all(abs(a-b)<=0.01*abs(b)+0.005 for a,b in zip(g,e)) else 1)" "$got" "$@"; then
        echo "ok   $name: $got"
        passed=$((passed + 1))
    else
        echo "FAIL $name: got '$got', expected '$*'"
        failed=$((failed + 1))
    fi
}

expect_line() { # name log pattern
    if grep -q "$3" "$2"; then
        passed=$((passed + 1))
    else
        echo "FAIL $1: no '$3' in $2"
        failed=$((failed + 1))
    fi
}

# time constants 0.1 us for outputs 1 and 2, 0.3 us for 3, ok at the half point 0.693 us after ready;
# ready at 1.5 us (vddh first) and 1.9 us (vdd first), times counted from 1.9 us
got=$(run known 1p 1p 3p 0.5 "$work/stub_known.spice")
check "known answer" "$got" 0.2931 0.7736 0.6931 1.1736

# ok at a fifth of the rc instead, settling now set by output 2
got=$(run swapped 1p 4p 1p 0.2 "$work/stub_swapped.spice")
check "ok and settling in the other order" "$got" -0.1769 1.1648 0.2231 1.5648

# collector-emitter voltages, nominal run then 125 C with vddh at 2.625 V:
# worst static is xq2 (0.95 V), worst transient is xqs in the vddh-first order (0.6 of vddh),
# and xqa only rises in the vdd-first order, so both orders must be scanned
check "worst static and transient vce, nominal and hot" "$(figures known 'vce_static_v|vce_transient_v')" 0.95 1.5 1.045 1.7325
check "xqa's vce comes from the vdd-first order alone" "$(figures known vce_transient_xqa)" 0.72 0.792
check "xqs's vce comes from the vddh-first order alone" "$(figures known vce_transient_xqs)" 1.5 1.7325
check "a pulse between the ramps counts as transient, not static" "$(figures known 'vce_static_xq3|vce_transient_xq3')" 0 1.3 0 1.43

got=$(run okdead 1p 1p 1p 2 "$work/stub_okdead.spice")
check "ok never rises, so no figures" "$got"
expect_line "ok never rises" okdead.log 'error: ok never rose'

got=$(run moving 1p 1p 100p 0.5 "$work/stub_moving.spice")
check "vddr still moving, so no figures" "$got"
expect_line "vddr still moving" moving.log 'still moving'

got=$(run missing 1p 1p 1p 0.5 /nonexistent/bias.spice)
check "a missing cell gives no figures" "$got"
check "a missing cell gives no vce figures" "$(figures missing 'vce_static_v|vce_transient_v')"

sed -e 's/{TAU[123]}/1p/; s/OKLEVEL/0.5/; /^bc2 /d' "$root/tests/cases/bias_startup/stub.spice" > "$work/cell_nocollector.spice"
run nocollector 1p 1p 1p 0.5 "$work/cell_nocollector.spice" > /dev/null
expect_line "a cell without xq2's collector node is an error" nocollector.log 'c2.*not available\|no such vector\|Error'
check "a cell without xq2's collector node gives no vce figures" "$(figures nocollector 'vce_static_v|vce_transient_v|vce_static_xq2|vce_transient_xq2')"
expect_line "the other devices are still reported" nocollector.log 'vce_static_xq1 = 0.7'

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
