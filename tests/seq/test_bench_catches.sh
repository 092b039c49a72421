#!/usr/bin/env bash
# test_bench_catches.sh: planted bugs, each a patch applied to a COPY of rtl/commuta_seq.sv
# in a temporary folder, must be caught by benches/seq.sh:
#   off_by_one.patch         rst held one cycle too long   -> failures > 0
#   ready_not_cleared.patch  pd does not clear ready       -> reset_x > 0
# Exits 0 when every planted bug is caught, 1 otherwise (or when a patch or a run fails).
set -u -o pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
HERE=$ROOT/tests/seq
TMP=$(mktemp -d "${TMPDIR:-/tmp}/seq_catch.XXXXXX") || exit 1
trap 'rm -rf "$TMP"' EXIT
status=0

# planted PATCH FIGURE: apply PATCH to a copy, run the bench, require FIGURE > 0
planted() {
    local patch=$1 figure=$2 dir=$TMP/${1%.patch} out n
    mkdir -p "$dir/run"
    cp "$ROOT/rtl/commuta_seq.sv" "$dir/commuta_seq.sv"
    head -1 "$HERE/$patch" | grep -q '^DELIBERATE TEST BUG' \
        || { echo "FAIL $patch: its first line does not mark it as a deliberate test bug"; status=1; return; }
    patch --quiet --no-backup-if-mismatch "$dir/commuta_seq.sv" <"$HERE/$patch" \
        || { echo "FAIL $patch: does not apply to rtl/commuta_seq.sv"; status=1; return; }
    out=$(SEQ_RTL=$dir/commuta_seq.sv SIGNOFF_DIR=$dir/run bash "$ROOT/benches/seq.sh" 2>"$dir/stderr") \
        || { echo "FAIL $patch: the bench did not run"; cat "$dir/stderr"; status=1; return; }
    n=$(printf '%s\n' "$out" | sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p")
    if [ -z "$n" ]; then
        echo "FAIL $patch: no '$figure = N' in the bench's output"; status=1
    elif [ "$n" -gt 0 ]; then
        echo "ok   $patch: caught, $figure = $n"
    else
        echo "FAIL $patch: not caught, $figure = 0"; status=1
    fi
}

planted off_by_one.patch failures
planted ready_not_cleared.patch reset_x
exit $status
