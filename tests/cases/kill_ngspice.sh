#!/bin/sh
# ------------------------------------------------------------------------------------------
# kill_ngspice.sh  SIGKILL to the ngspice that runs this script
# ------------------------------------------------------------------------------------------
# Run by a test's own block through ngspice's `shell`, never by the product.
# nearest ancestor named ngspice
p=$PPID
while [ "$p" -gt 1 ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do
    p=$(cut -d' ' -f4 /proc/$p/stat)
done
[ "$p" -gt 1 ] && kill -KILL "$p"
