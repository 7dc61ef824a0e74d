#!/bin/sh
# cpu time of the calling ngspice, from its /proc entry
pid=$$
while [ "$pid" -gt 1 ]; do
    [ "$(cat /proc/$pid/comm)" = ngspice ] && break
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "cpu_seconds.sh: no ngspice process above this one" >&2
    exit 1
fi
awk -v hz="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($14 + $15) / hz}' /proc/$pid/stat
