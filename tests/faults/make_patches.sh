#!/usr/bin/env bash
# Writes the planted fault patches against the committed gm_cell schematic and layout script. Rerun it whenever either changes.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# copies a and b of the named files in a folder of their own
fresh() {
  rm -rf "$work/a" "$work/b"
  for file in "$@"; do
    mkdir -p "$work/a/$(dirname "$file")" "$work/b/$(dirname "$file")"
    cp "$root/$file" "$work/a/$file"
    cp "$root/$file" "$work/b/$file"
  done
}

differences() {
  for file in "$@"; do
    (cd "$work" && diff -u --label "a/$file" --label "b/$file" "a/$file" "b/$file" || true)
  done
}

# unit switches on moden: the schematic's switch gate labels, and the layout's mode and moden pin labels
fresh xschem/gm_cell.sch layout/gm_cell.py
sheet="$work/b/xschem/gm_cell.sch"
labels=$(grep -c '^C {lab_pin.sym} .*lab=mode}$' "$sheet" || true)
[ "$labels" -eq 2 ] || { echo "expected two mode labels (one per switch pair) in gm_cell.sch, found $labels" >&2; exit 1; }
# The wires keep the net name xschem saved on them, so they are renamed with the labels.
sed -i -e '/^C {lab_pin.sym} /s/lab=mode}$/lab=moden}/' -e '/^N /s/{lab=mode}$/{lab=moden}/' "$sheet"
label='    def label(self, layer, text, x, y):'
[ "$(grep -cxF "$label" "$work/b/layout/gm_cell.py")" -eq 1 ] || { echo "expected one label method in layout/gm_cell.py" >&2; exit 1; }
python3 - "$work/b/layout/gm_cell.py" "$label" <<'PYTHON'
import sys
path, label = sys.argv[1], sys.argv[2]
text = open(path).read()
swapped = label + '\n        text = {"mode": "moden", "moden": "mode"}.get(text, text)'
open(path, "w").write(text.replace(label + "\n", swapped + "\n"))
PYTHON
{
  printf 'Deliberate test bug: the unit switches of gm_cell take moden where they need mode.\n'
  printf 'In the schematic the two labels on the switch gates (and the wires under them) are renamed,\n'
  printf 'and in the layout the mode and moden pin labels change places, so in both views the four\n'
  printf 'switch gates (MSPP, MSNP, MSPN, MSNN) hang on moden. In narrow mode the switched units are\n'
  printf 'held off and in wide mode all three run, so Gm no longer matches between the modes and the\n'
  printf 'wide-mode cutoff moves up. Written by tests/faults/make_patches.sh.\n\n'
  differences xschem/gm_cell.sch layout/gm_cell.py
} > "$root/tests/faults/unit_switch_polarity.patch"
(cd "$root" && patch -p1 --dry-run -s < tests/faults/unit_switch_polarity.patch)

# the tie bars under the bands of gm_cell's layout lose their diffusion, so only the rings tie the substrate
fresh layout/gm_cell.py
script="$work/b/layout/gm_cell.py"
bar='        self.tap(left_edge - TAP / 2, bottom, right_edge + TAP / 2, bottom + TAP, implant)'
[ "$(grep -cxF "$bar" "$script")" -eq 1 ] || { echo "expected one band tie bar in layout/gm_cell.py" >&2; exit 1; }
python3 - "$script" "$bar" <<'PYTHON'
import sys
path, bar = sys.argv[1], sys.argv[2]
metal = ("        self.box(METAL1, left_edge - TAP / 2, bottom + (TAP - TAP_METAL) / 2, right_edge + TAP / 2,\n"
         "                 bottom + (TAP + TAP_METAL) / 2)")
text = open(path).read()
open(path, "w").write(text.replace(bar + "\n", metal + "\n"))
PYTHON
{
  printf 'Deliberate test bug: the bar under each band of the gm_cell layout is drawn in Metal1 alone,\n'
  printf 'without its diffusion and contacts, so the substrate is tied only by the ring round the NMOS.\n'
  printf 'The middle of the tail rows then lies farther than 20 um from any tie (LU.b), which\n'
  printf 'layout/rules.py reports. Written by tests/faults/make_patches.sh.\n\n'
  differences layout/gm_cell.py
} > "$root/tests/faults/band_ties_missing.patch"
(cd "$root" && patch -p1 --dry-run -s < tests/faults/band_ties_missing.patch)

# the tail sink typed with its diode's size: the schematic's MT and three of the six sink fingers in each tail row
fresh xschem/gm_cell.sch layout/gm_cell.py
sheet="$work/b/xschem/gm_cell.sch"
sink='name=MT l=8u w=192u ng=24 '
[ "$(grep -cF "$sink" "$sheet")" -eq 1 ] || { echo "expected one MT of 24 fingers in gm_cell.sch" >&2; exit 1; }
sed -i "s/name=MT l=8u w=192u ng=24 /name=MT l=8u w=96u ng=12 /" "$sheet"
pattern='"x T D T T D T T D T x"'
[ "$(grep -cF "$pattern" "$work/b/layout/gm_cell.py")" -eq 1 ] || { echo "expected one tail row pattern in layout/gm_cell.py" >&2; exit 1; }
sed -i "s/$pattern/\"x T D x T D x T D x x\"/" "$work/b/layout/gm_cell.py"
{
  printf 'Deliberate test bug: the tail sink MT of gm_cell is typed with its diode MTD size, 12 fingers\n'
  printf 'of 8 um by 8 um where it needs 24, in the schematic and in the layout script (three of the six\n'
  printf 'sink fingers of each tail row become dummies). The mirror is then 1:1, so the tail current\n'
  printf 'halves in both modes, Gm and the fitted G1 of the model fall, and so does the cutoff.\n'
  printf 'Written by tests/faults/make_patches.sh.\n\n'
  differences xschem/gm_cell.sch layout/gm_cell.py
} > "$root/tests/faults/tail_sink_halved.patch"
(cd "$root" && patch -p1 --dry-run -s < tests/faults/tail_sink_halved.patch)

# tune_ctrl's correction without the added half, so it truncates where it should round
fresh rtl/tune_ctrl.sv
source_file="$work/b/rtl/tune_ctrl.sv"
rounding='        scaled = (K * (int'"'"'(code) + N0) + H + 512) >>> 10;'
[ "$(grep -cxF "$rounding" "$source_file")" -eq 1 ] || { echo "expected one rounded correction in rtl/tune_ctrl.sv" >&2; exit 1; }
python3 - "$source_file" "$rounding" <<'PYTHON'
import sys
path, rounding = sys.argv[1], sys.argv[2]
text = open(path).read()
open(path, "w").write(text.replace(rounding + "\n", rounding.replace(" + 512)", ")") + "\n"))
PYTHON
{
  printf 'Deliberate test bug: the correction of tune_ctrl leaves out the added half before the shift,\n'
  printf 'so c = s + ((K (s + N0) + H) >> 10) truncates where it should round. About half of the corrected\n'
  printf 'codes then come out one code low, which the testbench finds against its own reference of the\n'
  printf 'correction. Written by tests/faults/make_patches.sh.\n\n'
  differences rtl/tune_ctrl.sv
} > "$root/tests/faults/correction_truncated.patch"
(cd "$root" && patch -p1 --dry-run -s < tests/faults/correction_truncated.patch)

# the detector's decision held low: the latch's output goes nowhere and an inverter with its input on vdd
# drives the pin
fresh netlist/detector.spice
level="$work/b/netlist/detector.spice"
latch='xlat vdd vss d5p d5n ck en decision det_latch'
[ "$(grep -cxF "$latch" "$level")" -eq 1 ] || { echo "expected one det_latch driving decision in netlist/detector.spice" >&2; exit 1; }
python3 - "$level" "$latch" <<'PYTHON'
import sys
path, latch = sys.argv[1], sys.argv[2]
stuck = latch.replace(" decision ", " latched ") + "\nxstuck vdd vss vdd decision det_inv wn=0.3u wp=0.6u"
text = open(path).read()
open(path, "w").write(text.replace(latch + "\n", stuck + "\n"))
PYTHON
{
  printf 'Deliberate test bug: the decision pin of the detector is driven by an inverter whose input is\n'
  printf 'tied to vdd, and the latch drives a net that goes nowhere, so the decision reads 0 ("too slow")\n'
  printf 'whatever the filter does. With the swap undone, half of the votes at each end of the code are\n'
  printf 'then wrong, which the detector_ends bench counts. Written by tests/faults/make_patches.sh.\n\n'
  differences netlist/detector.spice
} > "$root/tests/faults/decision_stuck.patch"
(cd "$root" && patch -p1 --dry-run -s < tests/faults/decision_stuck.patch)
