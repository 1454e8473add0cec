#!/usr/bin/env bash
# Planted fault patches
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Write one patch of src/flow/stages.cpp: name, header, Python edit of $work/b/src/flow/stages.cpp
mkdir -p "$work/a/src/flow" "$work/b/src/flow"
cp src/flow/stages.cpp "$work/a/src/flow/"
gen() {
    cp src/flow/stages.cpp "$work/b/src/flow/stages.cpp"
    WORK=$work python3 -c "$3"
    { printf '%s\nWritten by tests/faults/make_patches.sh.\n\n' "$2"
      (cd "$work" && diff -u a/src/flow/stages.cpp b/src/flow/stages.cpp || true); } > "tests/faults/$1.patch"
    echo "wrote tests/faults/$1.patch"
}
gen capacitance_pf_as_ff "Deliberate test bug: every input pin capacitance is written as its value in fF
while the library unit is pF, so each pin looks a thousand times larger. signoff's
arcs check must fail on the capacitance items." "
import os; p=os.environ['WORK']+'/b/src/flow/stages.cpp'; s=open(p).read()
old='''            out.inputs.push_back({pin, entry[\"reference_rise_ff\"].get<double>() * ff,
                                  entry[\"reference_fall_ff\"].get<double>() * ff, slews.back() * ps});'''
assert old in s
s=s.replace(old,'''            // Deliberate test bug: pin capacitance is written as its value in fF, where pF is due
            out.inputs.push_back({pin, entry[\"reference_rise_ff\"].get<double>(),
                                  entry[\"reference_fall_ff\"].get<double>(), slews.back() * ps});''')
open(p,'w').write(s)"
gen nand3_positive_unate "Deliberate test bug: every timing arc of sky130_fd_sc_hd__nand3_1 is written with
timing_sense positive_unate, although the cell is an inverting NAND. signoff's liberty
check must fail on the nand3_1 senses." "
import os; p=os.environ['WORK']+'/b/src/flow/stages.cpp'; s=open(p).read()
old='''        out.outputs.push_back(output);
'''
assert old in s
s=s.replace(old,'''        // Deliberate test bug: nand3_1 arcs are written positive_unate
        if (cell == \"sky130_fd_sc_hd__nand3_1\")
            for (auto& arc : output.arcs) arc.timing_sense = \"positive_unate\";
'''+old)
open(p,'w').write(s)"
gen a22oi_when_swapped "Deliberate test bug: the when and sdf_cond strings of the first two timing groups of
sky130_fd_sc_hd__a22oi_1 pin B1 are swapped, so each of the two groups names the other's side
state. signoff's arcs check must fail on the a22oi_1 B1 arcs." "
import os; p=os.environ['WORK']+'/b/src/flow/stages.cpp'; s=open(p).read()
old='''        out.outputs.push_back(output);
'''
assert old in s
s=s.replace(old,'''        // Deliberate test bug: the conditions of the first two a22oi_1 B1 groups are swapped
        if (cell == \"sky130_fd_sc_hd__a22oi_1\") {
            std::vector<liberty::TimingArc*> groups;
            for (auto& arc : output.arcs)
                if (arc.related_pin == \"B1\") groups.push_back(&arc);
            std::swap(groups.at(0)->when, groups.at(1)->when);
            std::swap(groups.at(0)->sdf_cond, groups.at(1)->sdf_cond);
        }
'''+old)
open(p,'w').write(s)"
# Swap the rise and fall g of nor2_2 in the logical-effort fit
mkdir -p "$work/a/src/flow" "$work/b/src/flow"
cp src/flow/le.cpp "$work/a/src/flow/le.cpp"
cp src/flow/le.cpp "$work/b/src/flow/le.cpp"
WORK=$work python3 - <<'EOF'
import os
p = os.environ['WORK'] + '/b/src/flow/le.cpp'
s = open(p).read()
old = "    // Report g and p beside the lecture's tables, with the bend's coefficient\n"
assert old in s
bug = ('    // Deliberate test bug: the rise and fall g of nor2_2 are swapped\n'
       '    if (le["cells"].contains("sky130_fd_sc_hd__nor2_2"))\n'
       '        for (auto& [pin, entry] : le["cells"]["sky130_fd_sc_hd__nor2_2"]["pins"].items())\n'
       '            std::swap(entry["models"]["rise"]["delay"]["g"], entry["models"]["fall"]["delay"]["g"]);\n\n')
open(p, 'w').write(s.replace(old, bug + old))
EOF
{ printf 'Deliberate test bug: the logical-effort fit swaps the rise and fall g of every nor2_2 pin,\nso g no longer matches the line through the fanout runs at s_ref. opcorner validate must\nfail naming the nor2_2 pins and edges.\nWritten by tests/faults/make_patches.sh.\n\n'
  (cd "$work" && diff -u a/src/flow/le.cpp b/src/flow/le.cpp || true); } > tests/faults/nor2_g_swapped.patch
echo "wrote tests/faults/nor2_g_swapped.patch"

# Copy the kit's nor2_2 with X2 twice as long and name it as the override netlist
mkdir -p "$work/a/config" "$work/b/config" "$work/b/tests/fixtures"
cp config/opcorner.toml "$work/a/config/"
cp config/opcorner.toml "$work/b/config/"
cat >> "$work/b/config/opcorner.toml" <<'EOF'

# Deliberate test bug: nor2_2 is characterised from a copy whose B-input series PMOS X2 is twice as long
[[override]]
cell = "sky130_fd_sc_hd__nor2_2"
netlist = "tests/fixtures/nor2_2_long_pmos.spice"
EOF
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
{ echo "* Deliberate test bug: the kit's nor2_2 with its series PMOS X2 (input B) at twice the length"; sed -n '/^.subckt sky130_fd_sc_hd__nor2_2 /,/^.ends/p' "$kit" | sed 's/^X2 Y B a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u$/X2 Y B a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=300000u/'; } > "$work/b/tests/fixtures/nor2_2_long_pmos.spice"
grep -q "l=300000u" "$work/b/tests/fixtures/nor2_2_long_pmos.spice"
{ printf 'Deliberate test bug: nor2_2 is characterised from a copy of the kit netlist in which one\nseries PMOS (X2, input B) is twice as long, so every output-rise arc of the written nor2_2 is\nslower than the kit cell. signoff'"'"'s arcs check must fail on the nor2_2 output-rise items.\nWritten by tests/faults/make_patches.sh.\n\n'
  (cd "$work" && { diff -u a/config/opcorner.toml b/config/opcorner.toml || true
                   diff -u /dev/null b/tests/fixtures/nor2_2_long_pmos.spice | sed 's|^--- /dev/null.*|--- /dev/null|' || true; }); } \
    > tests/faults/nor2_pmos_length.patch
echo "wrote tests/faults/nor2_pmos_length.patch"

# Move the configured driver waveform's 0.9 point later by 0.05 of the 20-80% time
mkdir -p "$work/c/config"
cp config/opcorner.toml "$work/c/config/opcorner.toml"
WORK=$work python3 - <<'EOF'
import os, re
p = os.environ['WORK'] + '/c/config/opcorner.toml'
s = open(p).read()
section = s.index('[driver]')
match = re.search(r'\ntimes = \[(.*?)\]\n', s[section:])
times = [float(t) for t in match.group(1).split(',')]
times[10] = round(times[10] + 0.05, 5)
line = '# Deliberate test bug: the 0.9 point of the driver waveform lies 0.05 late\ntimes = [' + ', '.join(f'{t:g}' for t in times) + ']'
start, end = section + match.start() + 1, section + match.end() - 1
open(p, 'w').write(s[:start] + line + s[end:])
EOF
{ printf 'Deliberate test bug: the configured driver waveform reaches 90%% of the swing 0.05 of its\n20-80%% time later than the edge that the reference job measures, so the shape is stale. The\nreference job at tt_025C_1v80 must fail on the move of the waveform.\nWritten by tests/faults/make_patches.sh.\n\n'
  (cd "$work" && diff -u a/config/opcorner.toml c/config/opcorner.toml | sed 's|^+++ c/|+++ b/|' || true); } \
    > tests/faults/driver_shape_stale.patch
echo "wrote tests/faults/driver_shape_stale.patch"

# Leave disable_false_when out of the chain script
mkdir -p "$work/a/sta" "$work/d/sta"
cp sta/chain.tcl "$work/a/sta/chain.tcl"
WORK=$work python3 - <<'EOF'
import os
s = open('sta/chain.tcl').read()
old = "  disable_false_when\n"
assert old in s
bug = "  # Deliberate test bug: the groups that the tied inputs turn off stay enabled\n"
open(os.environ['WORK'] + '/d/sta/chain.tcl', 'w').write(s.replace(old, bug, 1))
EOF
{ printf 'Deliberate test bug: sta/chain.tcl does not call disable_false_when, so OpenSTA takes the\noutput slew of every group into a pin, the groups whose when the tied inputs make false\nincluded. opcorner chains at tt_025C_1v40 must fail on the stage input slews.\nWritten by tests/faults/make_patches.sh.\n\n'
  (cd "$work" && diff -u a/sta/chain.tcl d/sta/chain.tcl | sed 's|^+++ d/|+++ b/|' || true); } \
    > tests/faults/chain_false_when_kept.patch
echo "wrote tests/faults/chain_false_when_kept.patch"

# Check that every patch applies
for patch in tests/faults/*.patch; do patch -p1 --dry-run --quiet < "$patch"; done
echo "every patch applies"
