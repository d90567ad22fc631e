#!/bin/sh
# Prints the CPU time (user and system) of the ngspice run that calls this script through
# its shell command, read from /proc of the nearest ngspice process above this one.
pid=$PPID
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/"$pid"/comm)" = ngspice ]; then
    awk -v tick="$(getconf CLK_TCK)" '{printf "ngspice_cpu_s = %.2f\n", ($14 + $15) / tick}' /proc/"$pid"/stat
    exit 0
  fi
  pid=$(awk '{print $4}' /proc/"$pid"/stat)
done
echo "ngspice_cpu_s not measured: no ngspice process above $$"
exit 1
