#!/usr/bin/env bash
set -u

out_dir=${SIGNOFF_DIR:-build/reset}
mkdir -p "$out_dir"

if ! iverilog -g2012 -o "$out_dir/reset_test.vvp" rtl/turnip_cal.sv benches/reset/reset_test.sv \
     > "$out_dir/compile.log" 2>&1; then
  cat "$out_dir/compile.log"
  echo "error: Icarus could not compile the reset test"
  exit 1
fi

if ! vvp -n "$out_dir/reset_test.vvp" > "$out_dir/run.log" 2>&1; then
  cat "$out_dir/run.log"
  echo "error: the reset test did not run to its end"
  exit 1
fi

if ! grep -q '^unknown_outputs = [0-9][0-9]*$' "$out_dir/run.log"; then
  cat "$out_dir/run.log"
  echo "error: the reset test printed no unknown_outputs"
  exit 1
fi
grep ' = ' "$out_dir/run.log"

times > "$out_dir/times.txt"
awk 'NR == 2 {
  total = 0
  for (i = 1; i <= 2; i++) {
    split($i, part, "m")
    sub("s", "", part[2])
    total += part[1] * 60 + part[2]
  }
  printf "cpu_s = %.2f\n", total
}' "$out_dir/times.txt"
