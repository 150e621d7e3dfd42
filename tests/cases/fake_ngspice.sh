#!/bin/sh
# ==============================================================================
# fake_ngspice.sh      stand-in ngspice for the failure tests
# ==============================================================================
# Copied onto PATH as ngspice. COSINE_FAKE_NGSPICE picks the failure and
# COSINE_REAL_NGSPICE names the real simulator.

case "$COSINE_FAKE_NGSPICE" in
    exit)
        echo "simulator crashed" >&2
        exit 1
        ;;
    error)
        "$COSINE_REAL_NGSPICE" "$@"
        echo "Error: no convergence in the last step"
        exit 0
        ;;
    truncate)
        "$COSINE_REAL_NGSPICE" "$@" || exit $?
        for data in *.dat; do
            head -c 600 "$data" > "$data.cut"
            mv "$data.cut" "$data"
        done
        exit 0
        ;;
esac
echo "COSINE_FAKE_NGSPICE is not set" >&2
exit 3
