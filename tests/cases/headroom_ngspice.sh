#!/bin/sh
# ==============================================================================
# headroom_ngspice.sh  stand-in ngspice for the headroom failure tests
# ==============================================================================
# Copied onto PATH as ngspice. COSINE_FAKE_NGSPICE picks the failure.

case "$COSINE_FAKE_NGSPICE" in
    crash)
        kill -SEGV $$
        ;;
    error)
        # a whole data file, and an error that ngspice ends with status 0 on
        printf ' vdd sat_low_m1\n 1.2 0.3\n' > op.dat
        echo "Error: no such vector sat_low_m1"
        exit 0
        ;;
    silent)
        exit 0
        ;;
esac
echo "COSINE_FAKE_NGSPICE is not set" >&2
exit 3
