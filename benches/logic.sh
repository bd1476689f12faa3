set -eu
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"
iverilog -g2012 -o "$folder/talvik_counter_tb.vvp" rtl/talvik_counter.sv model/talvik_oscillator.sv benches/logic/talvik_counter_tb.sv
vvp -n "$folder/talvik_counter_tb.vvp" > "$folder/bench.log"
tail -n 5 "$folder/bench.log"

# vvp exits 0 on failed checks, so the bench's last line carries the verdict
last=$(tail -n 1 "$folder/bench.log")
case "$last" in
  "failures = "[0-9]*) ;;
  *) echo "error: the bench ended without its failures line" >&2; exit 1 ;;
esac
