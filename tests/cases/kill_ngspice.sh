#!/bin/sh
# stray-pulse test case: kills the ngspice this script runs under (its nearest ancestor named
# ngspice) with SIGKILL, for the test of a killed ngspice (design review F6). Run by a test's own
# block through ngspice's `shell`; never by the product.
p=$PPID
while [ "$p" -gt 1 ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do
    p=$(cut -d' ' -f4 /proc/$p/stat)
done
[ "$p" -gt 1 ] && kill -KILL "$p"
