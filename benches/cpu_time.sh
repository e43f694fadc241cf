#!/bin/sh
# CPU time of the ngspice run that calls this script through its shell command.

# ngspice's own time figures, rusage among them, are wall time, so we read the
# kernel's count (utime + stime, in clock ticks) of the nearest ngspice
# ancestor. With none found we print nothing and exit non-zero, so the run has
# no CPU line and crenel.runstats refuses it.

set -uf

ticks=$(getconf CLK_TCK)
case $ticks in
  ''|*[!0-9]*|0) echo "cpu_time.sh: CLK_TCK unreadable" >&2; exit 1 ;;
esac

# walk up from our parent
pid=$PPID
steps=0
while :; do
  case $pid in
    ''|*[!0-9]*) echo "cpu_time.sh: bad process id '$pid'" >&2; exit 1 ;;
  esac
  if [ "$pid" -le 1 ] || [ "$steps" -ge 32 ]; then
    echo "cpu_time.sh: no ngspice among the callers" >&2
    exit 1
  fi
  # comm may hold spaces or parentheses, so fields are counted after its last ')'
  stat=$(cat "/proc/$pid/stat" 2>/dev/null) || {
    echo "cpu_time.sh: /proc/$pid/stat unreadable" >&2; exit 1; }
  comm=$(cat "/proc/$pid/comm" 2>/dev/null) || {
    echo "cpu_time.sh: /proc/$pid/comm unreadable" >&2; exit 1; }
  rest=${stat##*') '}
  if [ "$comm" = ngspice ]; then
    break
  fi
  set -- $rest
  pid=$2
  steps=$((steps + 1))
done

# utime and stime
set -- $rest
if [ $# -lt 13 ]; then
  echo "cpu_time.sh: /proc/$pid/stat too short" >&2
  exit 1
fi
shift 11
case "$1$2" in
  ''|*[!0-9]*) echo "cpu_time.sh: /proc/$pid/stat garbled" >&2; exit 1 ;;
esac
awk -v user="$1" -v kernel="$2" -v ticks="$ticks" \
  'BEGIN { printf "ngspice cpu: %.3f s\n", (user + kernel) / ticks }'
