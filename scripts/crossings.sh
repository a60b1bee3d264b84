#!/usr/bin/env bash
# Runs the array and calibration benches at the crossings of the specification's ranges and
# writes doc/crossings.md. CASES cases run at once, each on JOBS simulations with its own folder
# and section file, and the sections are joined in the order listed. A run that fails is written
# down with its error, never left out.
set -u
config=signoff/secmask.toml
out=build/crossings
record=doc/crossings.md
python=${PYTHON:-python3}
jobs=${JOBS:-2}
cases_at_once=${CASES:-4}
array_figures="tau_ns tau_balanced_ns settle_error_250_mv outcm_mv gain vg_margin_mv vsd_row0_mv vsd_row3_mv cell_current_na die_offset_mv"
calibration_figures="trim_code mask_step_plus mask_step_minus trim_step_mv vref_mv residual_mv mask_mv equalize_cm_mv reference_cm_shift_mv"
cases=()

run_case() {
    local name=$1 bench=$2 figures=$3
    shift 3
    local command="signoff sim $config $bench $* -j $jobs --out $out/$name"
    local table=""
    echo "$command"
    {
        printf '\n## %s\n\n`%s`\n\n' "$name" "$command"
        if $command > "$out/$name.log" 2>&1 && table=$($python scripts/run_figures.py "$out/$name/spec/$bench" $figures 2>&1); then
            printf '%s\n' "$table"
        else
            printf 'Failed: %s\n' "$(grep -h -m 3 -i -E 'error|too small' "$out/$name.log" "$out/$name"/spec/"$bench"/*/run.log 2>/dev/null | head -n 3 | tr '\n' ' ')"
            [ -n "${table:-}" ] && printf '%s\n' "$table"
        fi
    } > "$out/$name.md"
}

start_case() {
    while [ "$(jobs -rp | wc -l)" -ge "$cases_at_once" ]; do
        wait -n
    done
    cases+=("$1")
    rm -f "$out/$1.md"
    run_case "$@" &
}

mkdir -p "$out"
cat > "$record.new" <<HEAD
# Crossings

Written by \`make crossings\` (scripts/crossings.sh) from runs of the array and calibration benches at the crossings of the specification's ranges: slow and fast over four dies, slow process at the high supply both cold and hot, fast process at the low supply both hot and cold, and typical transistors with the passives at both ends. Each section names the command that made it. The comparator and switch block are the netlists that signoff extracts from their layout; the bias, regulator, array and kit buffers are schematic.
HEAD

start_case array_slow array "$array_figures" --corner slow --samples 4
start_case array_fast array "$array_figures" --corner fast --samples 4
start_case array_ss_1v32 array "$array_figures" --corner slow --at vdd=1.32 --at vddd=1.32 --samples 2
start_case array_ff_1v08 array "$array_figures" --corner fast --at vdd=1.08 --at vddd=1.08 --samples 2
start_case array_passives_wcs array "$array_figures" --corner tt_passives_wcs --samples 2
start_case array_passives_bcs array "$array_figures" --corner tt_passives_bcs --samples 2
start_case calibration_ss_1v32 calibration "$calibration_figures" --corner slow --at vdd=1.32 --at vddd=1.32 --samples 2
start_case calibration_ss_hot_1v32 calibration "$calibration_figures" --corner slow_hot --at vdd=1.32 --at vddd=1.32 --samples 2
start_case calibration_ff_1v08 calibration "$calibration_figures" --corner fast --at vdd=1.08 --at vddd=1.08 --samples 2
start_case calibration_ff_cold_1v08 calibration "$calibration_figures" --corner fast --at temp=0 --at vdd=1.08 --at vddd=1.08 --samples 2
start_case calibration_passives_wcs calibration "$calibration_figures" --corner tt_passives_wcs --samples 2
start_case calibration_passives_bcs calibration "$calibration_figures" --corner tt_passives_bcs --samples 2

wait
failures=0
for name in "${cases[@]}"; do
    if [ ! -s "$out/$name.md" ]; then
        printf '\n## %s\n\nFailed: the case wrote no section\n' "$name" >> "$record.new"
        failures=$((failures + 1))
        continue
    fi
    cat "$out/$name.md" >> "$record.new"
    grep -q '^Failed: ' "$out/$name.md" && failures=$((failures + 1))
done
mv "$record.new" "$record"
echo "crossings: $failures failed cases, written to $record"
