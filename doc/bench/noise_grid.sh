#!/usr/bin/env bash
# Model against ngspice over the input pair's L and finger grid: input noise and run time
set -euo pipefail

cd "$(dirname "$0")/../.."
tables=${1:-build/char}
out=build/bench
export OMP_NUM_THREADS=1

if [[ ! -d $tables ]]; then
    echo "noise_grid.sh: no char tables in $tables" >&2
    exit 1
fi
: "${PDK_ROOT:?PDK_ROOT must name the folder of the kit}"

now() { date +%s.%N; }
since() { awk -v from="$1" -v to="$(now)" 'BEGIN { printf "%.3f", to - from }'; }

# M1, M2 and MDP take the point's L, and M1 and M2 its finger count
variant() {
    awk -v l="$1" -v fingers="$2" '
        /^\[\[/ { name = "" }
        /^name = / { name = $3; gsub(/"/, "", name) }
        name == "M1" || name == "M2" || name == "MDP" {
            if ($1 == "l") $0 = "l = " l
            if ($1 == "fingers" && name != "MDP") $0 = "fingers = " fingers
        }
        { print }' designs/tia.toml
}

cargo build --release --bin hoy --example noise_grid --example noise_spice
rm -rf "$out"
mkdir -p "$out"
summary=$out/summary.txt
{
    echo "commit $(git rev-parse HEAD)$(git diff --quiet HEAD -- src examples benches designs specs doc/bench || echo ', with local changes')"
    echo "load before: $(uptime)"
} > "$summary"

# model grid
target/release/examples/noise_grid "$tables" > "$out/model.csv"
grep '^#' "$out/model.csv" >> "$summary"

# ngspice grid, one run at a time
echo "l_um,fingers,spice_a,seconds" > "$out/spice.csv"
started=$(now)
while IFS=, read -r l fingers _ <&3; do
    [[ $l == l_um || $l == \#* ]] && continue
    folder=$out/grid/l${l}_f${fingers}
    mkdir -p "$folder"
    variant "$l" "$fingers" > "$folder/tia.toml"
    target/release/hoy gen tia --design "$folder/tia.toml" --out "$folder" > /dev/null
    rm -f "$folder/ota.gds" "$folder/ota.lef"
    target/release/examples/noise_spice "$folder/tia.toml" "$folder" "$out/run" "$l" "$fingers" >> "$out/spice.csv"
done 3< "$out/model.csv"
loop_s=$(since "$started")
awk -F, -v loop="$loop_s" 'NR > 1 { n++; total += $4 }
    END { printf "# ngspice grid: %d points, %.3f s in bench::simulate, %.3f s for the whole loop with hoy gen\n", n, total, loop }' \
    "$out/spice.csv" >> "$summary"

target/release/examples/noise_grid compare "$out/model.csv" "$out/spice.csv" > "$out/compare.csv"
grep '^#' "$out/compare.csv" >> "$summary"

# whole sizer at one and eight threads
for jobs in 1 8; do
    echo "load before hoy size --jobs $jobs: $(uptime)" >> "$summary"
    started=$(now)
    target/release/hoy size tia specs/qpc_readout.toml --cpar 2.5p --tables "$tables" \
        --design "$out/tia-$jobs.toml" --out "$out/size-$jobs" --jobs "$jobs" 2> "$out/size-$jobs.log"
    echo "# hoy size --jobs $jobs: $(since "$started") s" >> "$summary"
done
if cmp -s "$out/tia-1.toml" "$out/tia-8.toml"; then
    echo "# hoy size wrote the same design at one and eight threads" >> "$summary"
else
    echo "# hoy size wrote DIFFERENT designs at one and eight threads" >> "$summary"
fi

echo "load after: $(uptime)" >> "$summary"
cat "$summary"
