#!/bin/bash
# usage: benches/crossings.sh [CONFIG], CONFIG including benches/crossings.toml
set -u -o pipefail
cd "$(dirname "$0")/.."

config=${1:-benches/crossings.toml}
corners="ss_hot ff_cold_low ss_bcs ff_wcs"
benches="ota_offset ron leak cmp_thr"
out=build/signoff/crossings
log=build/signoff/crossings.log
figures="ota_offset.vos_mv ron.ron_summing_ohm ron.ron_input_ohm ron.ron_output_ohm ron.ron_reference_ohm
ron.ron_vcm_ohm ron.ron_short_ohm leak.leak_lsb cmp_thr.err_hi_mv cmp_thr.err_lo_mv ota_op.op_ocm_v
ota_op.op_margin_mv ota_op.device"

# bench includes
make -s benches layout || exit 1

# one nominal run of each bench at each corner, one at a time; ota_op names amp's devices, so it
# runs on the schematic
mkdir -p build/signoff
signoff sim "$config" $benches --corner "${corners// /,}" --samples 0 -j 1 --out "$out" 2>&1 | tee "$log"
status=$?
signoff sim "$config" ota_op --corner "${corners// /,}" --schematic -j 1 --out "${out}_op" 2>&1 | tee -a "$log"
[ $? -eq 0 ] || status=1

# table
{
    cat "$log"
    for corner in $corners; do
        device=$(sed -n 's/^op_margin_device: //p' "${out}_op/spec/ota_op/$corner/run.log" 2>/dev/null)
        [ -n "$device" ] && echo "ota_op $corner: device=$device"
    done
} | awk -v corners="$corners" -v figures="$figures" '
$2 ~ /:$/ {
    bench = $1
    place = substr($2, 1, length($2) - 1)
    rest = substr($0, length($1) + length($2) + 3)
    if (rest !~ /^[A-Za-z_][A-Za-z_0-9]*=/) {
        failed[bench, place] = 1
        next
    }
    count = split(rest, pairs, ", ")
    for (i = 1; i <= count; i++) {
        split(pairs[i], pair, "=")
        value[bench "." pair[1], place] = pair[2]
    }
}
END {
    columns = split(corners, corner, " ")
    rows = split(figures, figure, " ")
    printf "\n%-22s", "figure"
    for (c = 1; c <= columns; c++) printf " %16s", corner[c]
    printf "\n"
    for (r = 1; r <= rows; r++) {
        printf "%-22s", figure[r]
        split(figure[r], part, ".")
        for (c = 1; c <= columns; c++) {
            cell = (figure[r], corner[c]) in value ? value[figure[r], corner[c]] : failed[part[1], corner[c]] ? "failed" : "-"
            printf " %16s", cell
        }
        printf "\n"
    }
}'
exit $status
