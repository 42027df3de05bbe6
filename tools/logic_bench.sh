#!/bin/sh
set -u

run=${SIGNOFF_DIR:-build}
benches="ldo_trim_tb ldo_trim_reset_tb"
mkdir -p "$run" || exit 1

# BUILD
# a warning fails the build as an error does
for bench in $benches; do
    if ! iverilog -g2012 -Wall -o "$run/$bench.vvp" rtl/ldo_trim.sv "bench/$bench.sv" \
            >"$run/$bench.build.log" 2>&1 || [ -s "$run/$bench.build.log" ]; then
        cat "$run/$bench.build.log" >&2
        echo "$bench: iverilog failed or warned" >&2
        exit 1
    fi
done

# RUNS
for bench in $benches; do
    if ! vvp -n "$run/$bench.vvp" >"$run/$bench.log" 2>&1; then
        tail -n 20 "$run/$bench.log" >&2
        echo "$bench: vvp failed" >&2
        exit 1
    fi
done

# FIGURES
figures="ldo_trim_tb:failures ldo_trim_reset_tb:unknown_outputs"
for pair in $figures; do
    if [ "$(grep -c "^${pair#*:} = [0-9][0-9]*\$" "$run/${pair%%:*}.log")" -ne 1 ]; then
        echo "$run/${pair%%:*}.log: no single line ${pair#*:} = N" >&2
        exit 1
    fi
done
for pair in $figures; do
    grep "^${pair#*:} = [0-9][0-9]*\$" "$run/${pair%%:*}.log"
done
