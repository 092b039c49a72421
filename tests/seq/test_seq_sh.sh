#!/usr/bin/env bash
# test_seq_sh.sh: benches/seq.sh itself.
#   the design as it is          -> exit 0, exactly 'failures = 0' and 'reset_x = 0'
#   a missing design file        -> non-zero exit, no figures
#   a garbled design file        -> non-zero exit, no figures
#   a bench stopped before its done marker (+abort_at=3) -> non-zero exit, no figures
# Exits 0 when every case behaves, 1 otherwise.
set -u -o pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
TMP=$(mktemp -d "${TMPDIR:-/tmp}/seq_sh.XXXXXX") || exit 1
trap 'rm -rf "$TMP"' EXIT
status=0

# must_fail NAME ENV...: seq.sh must exit non-zero and print no figure
must_fail() {
    local name=$1 out rc; shift
    out=$(env "$@" SIGNOFF_DIR="$TMP/$name" bash "$ROOT/benches/seq.sh" 2>"$TMP/$name.err"); rc=$?
    if [ "$rc" -ne 0 ] && ! printf '%s\n' "$out" | grep -q ' = '; then
        echo "ok   $name: exit $rc, $(tail -1 "$TMP/$name.err")"
    else
        echo "FAIL $name: exit $rc, printed: $out"; status=1
    fi
}

out=$(SIGNOFF_DIR="$TMP/good" bash "$ROOT/benches/seq.sh" 2>/dev/null); rc=$?
if [ "$rc" -eq 0 ] && [ "$out" = "$(printf 'failures = 0\nreset_x = 0')" ]; then
    echo "ok   good: two lines, both 0"
else
    echo "FAIL good: exit $rc, printed: $out"; status=1
fi

must_fail missing SEQ_RTL="$TMP/nofile.sv"
head -c 700 "$ROOT/rtl/commuta_seq.sv" >"$TMP/garbled.sv"     # cut inside its header comment
printf 'module commuta_seq (input wire clk;\n' >>"$TMP/garbled.sv"
must_fail garbled SEQ_RTL="$TMP/garbled.sv"
must_fail stopped SEQ_VVP_ARGS=+abort_at=3
exit $status
