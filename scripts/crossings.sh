#!/usr/bin/env bash
# Runs the array and calibration benches at the crossings of the specification's ranges and
# writes doc/crossings.md. A run that fails is written down with its error, never left out.
set -u
config=signoff/secmask.toml
out=build/crossings
record=doc/crossings.md
python=${PYTHON:-python3}
jobs=${JOBS:-4}
array_figures="tau_ns tau_balanced_ns settle_error_250_mv outcm_mv gain vg_margin_mv vsd_row0_mv vsd_row3_mv cell_current_na die_offset_mv"
calibration_figures="trim_code mask_step_plus mask_step_minus trim_step_mv vref_mv residual_mv mask_mv equalize_cm_mv reference_cm_shift_mv"
failures=0

run_case() {
    local name=$1 bench=$2 figures=$3
    shift 3
    local command="signoff sim $config $bench $* -j $jobs --out $out/$name"
    echo "$command"
    {
        printf '\n## %s\n\n`%s`\n\n' "$name" "$command"
        if $command > "$out/$name.log" 2>&1 && table=$($python scripts/run_figures.py "$out/$name/spec/$bench" $figures 2>&1); then
            printf '%s\n' "$table"
        else
            failures=$((failures + 1))
            printf 'Failed: %s\n' "$(grep -h -m 3 -i -E 'error|too small' "$out/$name.log" "$out/$name"/spec/"$bench"/*/run.log 2>/dev/null | head -n 3 | tr '\n' ' ')"
            [ -n "${table:-}" ] && printf '%s\n' "$table"
        fi
    } >> "$record.new"
    table=""
}

mkdir -p "$out"
cat > "$record.new" <<HEAD
# Crossings

Written by \`make crossings\` (scripts/crossings.sh) from schematic runs of the array and calibration benches at the crossings of the specification's ranges: slow and fast over four dies, slow process and cold at the high supply, fast process and hot at the low supply, and typical transistors with the passives at both ends. Each section names the command that made it. Every figure is from the schematic.
HEAD

run_case array_slow array "$array_figures" --corner slow --samples 4
run_case array_fast array "$array_figures" --corner fast --samples 4
run_case array_ss_1v32 array "$array_figures" --corner slow --at vdd=1.32 --at vddd=1.32 --samples 2
run_case array_ff_1v08 array "$array_figures" --corner fast --at vdd=1.08 --at vddd=1.08 --samples 2
run_case array_passives_wcs array "$array_figures" --corner tt_passives_wcs --samples 2
run_case array_passives_bcs array "$array_figures" --corner tt_passives_bcs --samples 2
run_case calibration_ss_1v32 calibration "$calibration_figures" --corner slow --at vdd=1.32 --at vddd=1.32 --samples 2
run_case calibration_ff_1v08 calibration "$calibration_figures" --corner fast --at vdd=1.08 --at vddd=1.08 --samples 2
run_case calibration_passives_wcs calibration "$calibration_figures" --corner tt_passives_wcs --samples 2
run_case calibration_passives_bcs calibration "$calibration_figures" --corner tt_passives_bcs --samples 2

mv "$record.new" "$record"
echo "crossings: $failures failed cases, written to $record"
