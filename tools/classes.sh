#!/usr/bin/env bash
# tockchar: the kit medians of the plain and the extracted class of every twin side by side (make classes).
# Reads the reports `make classes` wrote under $1/plain/lib and $1/extracted/lib at corner $2; prints one line a
# (cell, kit-median class): the plain class's median and verdict, then the extracted class's. A report that is
# missing, or a class line that does not parse, stops it with an error (never a blank).
set -euo pipefail
dir=$1 corner=$2
printf '%-8s %-16s %-22s %-22s\n' cell class plain extracted
for cell in $(ls "$dir"/plain/lib/report__*__"$corner".txt "$dir"/extracted/lib/report__*__"$corner".txt |
              sed -e 's/.*report__//' -e "s/__$corner.txt//" | sort -u); do
  for cls in cell_rise cell_fall rise_transition fall_transition pin_capacitance rise_power fall_power input_pin_power leakage \
             setup_rising hold_rising min_pulse_width; do
    row=()
    for c in plain extracted; do
      f="$dir/$c/lib/report__${cell}__$corner.txt"
      if [ ! -f "$f" ]; then echo "classes: $f is missing" >&2; exit 1; fi
      line=$(grep -m1 "^$cls: " "$f") || { echo "classes: $f has no $cls line" >&2; exit 1; }
      case "$line" in
        *"no values"*) row+=("-") ;;
        *median*) m=$(sed -E 's/^[a-z_]+: median ([0-9.]+)%.*\(([0-9.]+)%\).*/\1 % (limit \2 %)/' <<<"$line")
                  case "$line" in *MISSES*) m="$m miss" ;; esac
                  row+=("$m") ;;
        *) echo "classes: $f: unparsed line: $line" >&2; exit 1 ;;
      esac
    done
    printf '%-8s %-16s %-22s %-22s\n' "$cell" "$cls" "${row[0]}" "${row[1]}"
  done
done
