#!/bin/sh
# CPU seconds of the ngspice run that calls this script, for the CI budget
pid=$$
for step in 1 2 3 4; do
  pid=$(awk '{ print $4 }' /proc/$pid/stat)
  [ "$(cat /proc/$pid/comm)" = ngspice ] && break
done
awk -v tick="$(getconf CLK_TCK)" '{ printf "\ncpu_s = %.1f\n", ($14 + $15) / tick }' /proc/$pid/stat
