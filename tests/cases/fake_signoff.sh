#!/bin/sh
# ==============================================================================
# fake_signoff.sh      stand-in signoff for the compare tests
# ==============================================================================
# Copied onto PATH as signoff. For "signoff sim CONFIG BENCH ...", it prints
# BENCH.out from its own folder and exits with the number in BENCH.status
# (0 when absent). A call with -D schematic=PATH prints BENCH.NAME.out and
# exits with BENCH.NAME.status, NAME the file name of PATH, where that output
# exists, so a run on another schematic can differ.
# Every call is appended to calls, with the working folder and PDK, so the
# test can check how signoff was run.

here=$(dirname "$0")
echo "$(pwd)|${PDK:-}|$*" >> "$here/calls"

bench=$3
for argument in "$@"; do
    case $argument in
        schematic=*)
            name=$(basename "${argument#schematic=}")
            if [ -f "$here/$bench.$name.out" ]; then
                bench=$bench.$name
            fi
            ;;
    esac
done
if [ "$1" != sim ] || [ ! -f "$here/$bench.out" ]; then
    echo "SIGNOFF ERROR: no canned output for $*" >&2
    exit 2
fi
cat "$here/$bench.out"
if [ -f "$here/$bench.status" ]; then
    exit "$(cat "$here/$bench.status")"
fi
exit 0
