#!/bin/sh
# Prints the CPU seconds of the ngspice run that called it (through its shell command).
pid=$PPID
while [ "$pid" -gt 1 ]; do
    case "$(cat /proc/$pid/comm)" in
        ngspice*) awk '{ printf "cpu_s = %.2f\n", ($14 + $15) / 100 }' /proc/$pid/stat; exit 0 ;;
    esac
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "cputime.sh: no ngspice process above this shell" >&2
exit 1
