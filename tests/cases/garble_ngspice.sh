#!/bin/sh
# ==============================================================================
# garble_ngspice.sh    stand-in ngspice that cuts its data files short
# ==============================================================================
# Copied onto PATH as ngspice. COSINE_REAL_NGSPICE names the real simulator.
# The last 20 bytes of every data file are cut off, so its last row is short.

"$COSINE_REAL_NGSPICE" "$@" || exit $?
for data in *.dat; do
    head -c -20 "$data" > "$data.cut"
    mv "$data.cut" "$data"
done
exit 0
