#!/usr/bin/env bash
# seq.sh: the sequencer's Icarus benches.
#   tests/seq/tb_commuta_seq.sv        self-checking bench against tests/seq/seq_ref.sv
#   tests/seq/tb_commuta_seq_reset.sv  reset test from unknown inputs
# Builds and runs both in a fresh folder ($SIGNOFF_DIR when set, else build/seq) and prints
# exactly two lines:
#   failures = N   mismatches of the self-checking bench (its coverage holes included)
#   reset_x = N    unknown outputs seen in the reset test
# Exits non-zero, printing neither, when a build or a run fails, a bench stops before its
# done marker, its count line is missing or garbled, or it made fewer checks than it must.
# SEQ_RTL (the design file, default rtl/commuta_seq.sv) and SEQ_VVP_ARGS (plusargs for the
# benches) serve the bench's own tests in tests/seq/.
set -u -o pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
RTL=${SEQ_RTL:-$ROOT/rtl/commuta_seq.sv}
TB=$ROOT/tests/seq
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
MIN_CHECKS_TB=10000      # the bench makes about 19,700; fewer means it did not run its stimulus
MIN_CHECKS_RESET=40      # the reset test makes about 50

die() { echo "seq.sh: ERROR: $*" >&2; exit 1; }

if [ -n "${SIGNOFF_DIR:-}" ]; then
    OUT=$SIGNOFF_DIR
    mkdir -p "$OUT" || die "cannot make $OUT"
    rm -f "$OUT"/seq_*.vvp "$OUT"/seq_*.log
else
    OUT=$ROOT/build/seq
    rm -rf "$OUT" && mkdir -p "$OUT" || die "cannot make a fresh $OUT"
fi
[ -r "$RTL" ] || die "design file $RTL not found"
for f in seq_ref.sv tb_commuta_seq.sv tb_commuta_seq_reset.sv; do
    [ -r "$TB/$f" ] || die "bench file $TB/$f not found"
done
command -v "$IVERILOG" >/dev/null || die "$IVERILOG not on PATH"
command -v "$VVP" >/dev/null || die "$VVP not on PATH"

# build NAME TOP FILES...: compile one bench
build() {
    local name=$1 top=$2; shift 2
    "$IVERILOG" -g2012 -Wall -s "$top" -o "$OUT/seq_$name.vvp" "$@" >"$OUT/seq_${name}_build.log" 2>&1 \
        || { cat "$OUT/seq_${name}_build.log" >&2; die "$name: iverilog failed"; }
}

# run NAME MARKER: run one bench, require its done marker
run() {
    local name=$1 marker=$2
    # shellcheck disable=SC2086
    "$VVP" -n "$OUT/seq_$name.vvp" ${SEQ_VVP_ARGS:-} >"$OUT/seq_$name.log" 2>&1 \
        || { tail -20 "$OUT/seq_$name.log" >&2; die "$name: vvp failed"; }
    grep -qx "$marker" "$OUT/seq_$name.log" \
        || { tail -20 "$OUT/seq_$name.log" >&2; die "$name: no $marker, the bench did not run to its end"; }
}

# count NAME PREFIX KEY MIN: read 'PREFIX checks=C KEY=N' (exactly one such line), require C >= MIN
count() {
    local name=$1 prefix=$2 key=$3 min=$4 lines c n
    lines=$(grep -E "^$prefix checks=" "$OUT/seq_$name.log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || die "$name: expected one '$prefix checks=' line"
    [[ $lines =~ ^$prefix\ checks=([0-9]+)\ $key=([0-9]+)$ ]] || die "$name: garbled count line: $lines"
    c=${BASH_REMATCH[1]}; n=${BASH_REMATCH[2]}
    [ "$c" -ge "$min" ] || die "$name: only $c checks (at least $min expected)"
    echo "$n"
}

build tb tb_commuta_seq "$TB/seq_ref.sv" "$TB/tb_commuta_seq.sv" "$RTL"
build reset tb_commuta_seq_reset "$TB/tb_commuta_seq_reset.sv" "$RTL"
run tb SEQ_TB_DONE
run reset SEQ_RESET_DONE
failures=$(count tb SEQ_TB mismatches "$MIN_CHECKS_TB") || exit 1
reset_x=$(count reset SEQ_RESET reset_x "$MIN_CHECKS_RESET") || exit 1

grep -E '^(MISMATCH|SEQ_TB hole|RESET_X)' "$OUT"/seq_tb.log "$OUT"/seq_reset.log | head -20 >&2
echo "failures = $failures"
echo "reset_x = $reset_x"
