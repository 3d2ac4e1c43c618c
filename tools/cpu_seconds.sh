#!/bin/sh
# prints the cpu time of the ngspice process that runs it through its shell command
pid=$PPID
for hop in 1 2 3 4; do
    [ "$(cat /proc/$pid/comm)" = ngspice ] && break
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$(cat /proc/$pid/comm)" != ngspice ]; then
    echo "cpu_seconds: no ngspice process above the shell" >&2
    exit 1
fi
awk -v hz="$(getconf CLK_TCK)" '{printf "cpu_seconds = %.1f\n", ($14 + $15) / hz}' /proc/$pid/stat
