#!/usr/bin/env bash
# Reruns one case of a `signoff sim` or `signoff run` out folder (OUT/spec/BENCH/CASE) in a scratch
# copy, with the out folder's own ngspice start-up file, so that the copy draws the same mismatch
# sample as the case (a plain `ngspice -b run.sp` draws another: design-review R35).
#
#   scripts/rerun.sh [--copy-only] CASE_DIR [SCRATCH_DIR]
#
# CASE_DIR is copied to SCRATCH_DIR (default CASE_DIR.rerun) unless that exists, and run there. To
# change the deck first (an .op, a save, a device tied off), copy with --copy-only, edit
# SCRATCH_DIR/run.sp and call again without it: an existing scratch folder is reused as it is.
set -euo pipefail
copy_only=0
if [ "${1:-}" = --copy-only ]; then copy_only=1; shift; fi
[ $# -ge 1 ] && [ $# -le 2 ] || { echo "usage: $0 [--copy-only] CASE_DIR [SCRATCH_DIR]" >&2; exit 2; }
case_dir=$(cd "$1" && pwd)
scratch=${2:-$case_dir.rerun}
[ -f "$case_dir/run.sp" ] || { echo "rerun: $case_dir/run.sp: no such file" >&2; exit 1; }

# the out folder holds spice/.spiceinit, three levels above the case (OUT/spec/BENCH/CASE)
out=$case_dir
while [ "$out" != / ] && [ ! -f "$out/spice/.spiceinit" ]; do
  out=$(dirname "$out")
done
[ -f "$out/spice/.spiceinit" ] || { echo "rerun: no spice/.spiceinit above $case_dir" >&2; exit 1; }

if [ ! -d "$scratch" ]; then
  cp -a "$case_dir" "$scratch"
  echo "rerun: copied $case_dir to $scratch"
fi
[ "$copy_only" = 1 ] && exit 0
cd "$scratch"
echo "rerun: SPICE_USERINIT_DIR=$out/spice ngspice -b run.sp in $scratch"
SPICE_USERINIT_DIR="$out/spice" ngspice -b run.sp > rerun.log 2>&1 || { tail -20 rerun.log >&2; exit 1; }
echo "rerun: done, log in $scratch/rerun.log"
