#!/usr/bin/env bash
set -u

binary=$1
case_dir=$2
sweep_step_ppm=${3:-}
log_dir=${SIGNOFF_DIR:-build/logic}/cases
mkdir -p "$log_dir"

cases=0
failures=0
broken=0

for case_file in "$case_dir"/*.txt; do
  case_name=$(basename "$case_file" .txt)

  # CASE TO PLUSARGS
  # power_up_states FIRST-LAST runs the case once from each of those power-up states of
  # the registers without a reset; without it they start at 0
  arguments=()
  states=(0)
  bad_line=""
  while read -r key value extra; do
    [[ -z "$key" || "$key" == \#* ]] && continue
    if [[ -n "$extra" && "$extra" != \#* ]]; then
      bad_line="$key $value $extra"
      break
    fi
    if [[ "$key" == power_up_states ]]; then
      if [[ ! "$value" =~ ^([1-9][0-9]*)-([1-9][0-9]*)$ ]] || (( BASH_REMATCH[2] < BASH_REMATCH[1] )); then
        bad_line="$key $value"
        break
      fi
      states=($(seq "${BASH_REMATCH[1]}" "${BASH_REMATCH[2]}"))
    elif [[ -z "$value" || "$value" == \#* ]]; then
      arguments+=("+$key")
    else
      arguments+=("+$key=$value")
    fi
  done < "$case_file"
  if [[ -n "$bad_line" ]]; then
    echo "miss $case_name: case line '$bad_line' is not a key and a value"
    cases=$((cases + 1))
    failures=$((failures + 1))
    broken=1
    continue
  fi

  # RUN AND JUDGE
  for state in "${states[@]}"; do
    name=$case_name
    power_up=()
    if [[ $state != 0 ]]; then
      name="$case_name state $state"
      power_up=(+verilator+rand+reset+2 "+verilator+seed+$state")
    fi
    log=$log_dir/${name// /_}.log
    cases=$((cases + 1))
    if ! "$binary" "${power_up[@]}" "${arguments[@]}" > "$log" 2>&1; then
      echo "miss $name: the bench did not run ($(grep -m1 -i 'fatal\|error' "$log"))"
      failures=$((failures + 1))
      broken=1
      continue
    fi
    if ! grep -q '^case_pass = 1$' "$log"; then
      reason=$(grep -m1 '^miss:' "$log" | sed 's/^miss: //')
      echo "miss $name: ${reason:-no verdict in the log}"
      failures=$((failures + 1))
    fi
  done
done

if [[ $cases -eq 0 ]]; then
  echo "error: no case files in $case_dir"
  exit 1
fi

# PERIODIC HITS NEAR SIMPLE FRACTIONS OF 625 MHZ
if [[ -n $sweep_step_ppm ]]; then
  sweep_log=$log_dir/hit_sweep.log
  sweep_misses=""
  if python3 benches/logic/hit_sweep.py --bench "$binary" --step-ppm "$sweep_step_ppm" --jobs 2 \
       --power-up-states 0 1 --out "$log_dir/hit_sweep" > "$sweep_log" 2>&1; then
    sweep_misses=$(sed -n 's/^sweep_misses = \([0-9][0-9]*\)$/\1/p' "$sweep_log")
  fi
  grep '^miss \|^sweep ' "$sweep_log"
  if [[ -z $sweep_misses ]]; then
    echo "miss sweep: the sweep did not run ($(tail -1 "$sweep_log"))"
    failures=$((failures + 1))
    broken=1
  else
    failures=$((failures + sweep_misses))
  fi
fi

# CPU of the bench runs, from the shell's own child times (a pipe would run times in a
# subshell, which has no children)
times > "$log_dir/times.txt"
cpu_s=$(awk 'NR == 2 {
  total = 0
  for (i = 1; i <= 2; i++) {
    split($i, part, "m")
    sub("s", "", part[2])
    total += part[1] * 60 + part[2]
  }
  printf "%.1f", total
}' "$log_dir/times.txt")

echo "cases = $cases"
echo "failures = $failures"
echo "cpu_s = $cpu_s"
exit $broken
