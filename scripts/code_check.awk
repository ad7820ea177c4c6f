# One line of results/code_bench.txt from the command.log of a regulation point:
# awk -v point=NAME -f scripts/code_check.awk command.log

/^settle: code [0-9]+ measured, predicted code [0-9]+ with V_inf [-0-9.]+ mV$/ {
    measured = $3; predicted = $7; bench = $10
}

/^settle: run 0 preset [0-9]+ start / {
    preset = $5
    held = $10
    loop = $19
    runs++
}

END {
    if (measured == "") reason = "the code bench printed no equilibrium"
    else if (runs != 1) reason = "no run 0"
    else if (loop !~ /^[-0-9.]+$/) reason = "run 0 gave no V_inf"
    else if (predicted != measured || preset != measured) reason = "run 0 started at another code than the one measured"
    else if (held != preset) reason = "run 0 left its code"
    if (reason != "") {
        printf "%s: no figures (%s)\n", point, reason
        exit
    }
    printf "%s: code %d, bench_mv = %.2f, loop_mv = %.2f, difference_mv = %.2f\n", point, measured, bench, loop, loop - bench
}
