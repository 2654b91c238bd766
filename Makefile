CONFIG := signoff/lna.toml
BENCHES := sp nf tempco tone p1db powerup onset
CORNER ?= typ
SCHEMATIC := build/xschem/lna_core.spice
REFERENCE := build/xschem/lna_ref.spice
LAYOUT := build/layout/lna_core.gds
LEF := build/layout/lna_core.lef
EXTRACTED := build/extracted/lna_core.spice
# the drawn core as extracted; NETLIST=build/xschem/lna_core.spice runs the schematic
NETLIST ?= $(EXTRACTED)
JOBS ?= 2
# ngspice runs at once in make settled, each a 2.6 us and a 1 us transient
SETTLED_JOBS ?= 3
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1'
PYTHON ?= python3

.PHONY: packages netlist typ corners crossings tune pfsf test run clean model record datasheet
.DELETE_ON_ERROR:

# pins met
define PINNED
import importlib.metadata, sys
for line in open("requirements.txt"):
    name, equals, version = line.partition("#")[0].strip().partition("==")
    if not equals:
        continue
    try:
        installed = importlib.metadata.version(name)
    except importlib.metadata.PackageNotFoundError:
        sys.exit(1)
    if installed != version:
        sys.exit(1)
endef
export PINNED

packages:
	$(PYTHON) -c "$$PINNED" || $(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

netlist: $(SCHEMATIC) $(REFERENCE)

# xschem exits 1 without a netlist where HOME has no .xschem
# the reference is a leaf of its own, so its edits leave the core's netlist and layout alone
$(SCHEMATIC): $(filter-out xschem/lna_ref.%,$(wildcard xschem/*.sch xschem/*.sym)) xschem/xschemrc
$(REFERENCE): xschem/lna_ref.sch xschem/lna_ref.sym xschem/xschemrc
$(SCHEMATIC) $(REFERENCE): build/xschem/%.spice:
	mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -o build/xschem -N $*.spice xschem/$*.sch
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@

# tt at 1.2 V and 27 C alone
typ: packages $(SCHEMATIC) $(LAYOUT)
	signoff sim $(CONFIG) $(BENCHES) --corner typ --at vdd=1.2 --at temp=27 --samples 0 -j $(JOBS) --out build/typ

# each row's supply and temperature ends and its mismatch samples, at one corner
corners: packages $(SCHEMATIC) $(LAYOUT)
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) -j $(JOBS) --out build/corners/$(CORNER)

crossings: packages $(NETLIST)
	$(PYTHON) -m sweeps.crossings --netlist $(NETLIST)

# the search behind R_FB, C_in, C_12, C_M and the coils; rewrites doc/tune.txt
tune: packages $(SCHEMATIC)
	$(PYTHON) -m sweeps.tune > build/tune.txt
	mv build/tune.txt doc/tune.txt
	cat doc/tune.txt

pfsf: packages $(SCHEMATIC)
	$(PYTHON) -m sweeps.pfsf > build/pfsf-sweep.txt
	mv build/pfsf-sweep.txt doc/pfsf-sweep.txt
	cat doc/pfsf-sweep.txt

# pytest, then the whole sign-off of each drawn leaf and of the LNA
test: packages core ref
	$(PYTHON) -m pytest -q tests
	for leaf in $(LEAVES); do signoff run signoff/$$leaf.toml | tee build/signoff-$$leaf.log; done
	signoff run $(CONFIG) | tee build/signoff-lna.log
	for log in $(LEAVES:%=build/signoff-%.log) build/signoff-lna.log; do \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$log: no pass"; exit 1; }; done

run: packages core ref
	signoff run $(CONFIG)

clean:
	rm -rf build

# drawn leaves
MAGIC_IHP := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := lna_core lna_ref

.PHONY: core core-layout core-png ref ref-layout ref-png
.PRECIOUS: build/layout/%.gds

# The kit's PCell library writes and deletes NAME_pre.py in the temporary folder, so KLayout runs get a
# folder of their own, or a run in another checkout on the same machine can delete the file under them.
build/layout/%.gds doc/%.png: export TMPDIR := $(CURDIR)/build/tmp

# the ports come from the netlist
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/pcell.py layout/extblock.py build/xschem/%.spice
	mkdir -p build/layout "$$TMPDIR"
	$(MAGIC_IHP) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || true
	grep -q '^$* written$$' build/layout/$*.log || { tail -n 20 build/layout/$*.log; exit 1; }
	grep '^$*:' build/layout/$*.log
	klayout -b -r layout/extblock.py -rd gds=$@

# Magic's DRC, then extraction and LVS
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice layout/drc.tcl signoff/%.toml
	CELL=$* $(MAGIC_IHP) layout/drc.tcl < /dev/null > build/layout/$*.drc.log 2>&1 || true
	grep '^DRC' build/layout/$*.drc.log
	grep -q '^DRC clean' build/layout/$*.drc.log
	signoff extract signoff/$*.toml $*

$(EXTRACTED): signoff/lna_core.limits.toml

# Magic's abstract, with a PIN for each port of the subcircuit and no other
build/layout/%.lef: build/layout/%.gds build/xschem/%.spice layout/lef.tcl
	rm -f $@
	CELL=$* $(MAGIC_IHP) layout/lef.tcl < /dev/null > build/layout/$*.lef.log 2>&1 || true
	test -s $@ || { tail -n 20 build/layout/$*.lef.log; exit 1; }
	ports="$$(sed -n 's/^\.subckt $* //p' build/xschem/$*.spice)"; \
	for port in $$ports; do grep -q "^  PIN $$port$$" $@ || { echo "$@: no PIN $$port"; exit 1; }; done; \
	test "$$(grep -c '^  PIN ' $@)" -eq "$$(echo $$ports | wc -w)" || { echo "$@: $$(grep -c '^  PIN ' $@) pins for $$(echo $$ports | wc -w) ports"; exit 1; }

doc/%.png: build/layout/%.gds layout/picture.py
	mkdir -p "$$TMPDIR"
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=build/layout/$*.png \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
	mv build/layout/$*.png $@

core-layout: $(LAYOUT)
core: $(EXTRACTED) $(LEF)
core-png: doc/lna_core.png

# the on-chip reference
ref-layout: build/layout/lna_ref.gds
ref: build/extracted/lna_ref_merged.spice build/layout/lna_ref.lef

# Magic's extraction with each MOS device's fingers merged, the netlist that signoff/lna.toml simulates
build/extracted/lna_ref_merged.spice: build/extracted/lna_ref.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@
ref-png: doc/lna_ref.png

# the p1db compression step against a 1 us hold at each of the 12 points
.PHONY: settled
settled: packages $(NETLIST)
	$(PYTHON) -m sweeps.settled --netlist $(NETLIST) --out doc/settled-compression.txt --build build/settled --jobs $(SETTLED_JOBS)

# the stage-1 bias time constant at each corner, which sizes the p1db steps and the onset hold
.PHONY: tau
tau: packages $(NETLIST)
	$(PYTHON) -m sweeps.bias_tau --netlist $(NETLIST)

# the model bench at typical: block simulations, the model and the transistors side by side
model: packages $(SCHEMATIC) $(LAYOUT)
	signoff sim $(CONFIG) model --corner typ --out build/model
	$(PYTHON) -m model.report build/model/spec/model/typ/model.json

# S21 and NF over frequency at each corner, IIP3 at the 12 points, PFSF values and the compression curve
record: packages $(NETLIST)
	$(PYTHON) -m model.record --netlist $(NETLIST) --out doc/record --build build/record

# current density of the core's high-current paths at fast, 125 C, 1.32 V against the process ratings
.PHONY: em
em: packages $(EXTRACTED)
	$(PYTHON) -m datasheet.electromigration --netlist $(EXTRACTED)

# from the last signoff run of the LNA and the record
datasheet: packages
	$(PYTHON) -m datasheet

# S21, NF, IP1dB, IIP3 and supply power against the reference current at typ, and their plot
.PHONY: bias-curve bias-curve-png
bias-curve: packages $(NETLIST)
	$(PYTHON) -m sweeps.bias_curve --netlist $(NETLIST) --out doc/record/bias_curve_typ.csv --build build/bias-curve --jobs $(JOBS)
	$(PYTHON) -m datasheet.bias_curve

bias-curve-png: packages
	$(PYTHON) -m datasheet.bias_curve

# noise budget by block at typ and at the worst NF of the 12 points; rewrites doc/record/noise_budget.csv
.PHONY: noise
noise: packages $(NETLIST)
	$(PYTHON) -m sweeps.noise_budget --netlist $(NETLIST) --out doc/record/noise_budget.csv --build build/noise --jobs $(JOBS)
