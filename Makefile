CONFIG := signoff/lna.toml
BENCHES := sp nf tempco tone p1db powerup
CORNER ?= typ
# the drawn core as extracted; NETLIST=build/xschem/lna_core.spice runs the schematic
NETLIST ?= build/extracted/lna_core.spice
JOBS ?= 2
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1'
PYTHON ?= python3

.PHONY: netlist typ corners crossings tune pfsf test run clean model record datasheet

netlist: build/xschem/lna_core.spice

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/lna_core.spice: $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -o build/xschem -N lna_core.spice xschem/lna_core.sch
	grep -q '^\.subckt lna_core ' $@
	! grep -q 'IS MISSING' $@

# tt at 1.2 V and 27 C alone
typ: netlist
	signoff sim $(CONFIG) $(BENCHES) --corner typ --at vdd=1.2 --at temp=27 --samples 0 -j $(JOBS) --out build/typ

# each row's supply and temperature ends and its mismatch samples, at one corner
corners: netlist
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) -j $(JOBS) --out build/corners/$(CORNER)

crossings: core
	$(PYTHON) -m sweeps.crossings --netlist $(NETLIST)

# the search behind R_FB, C_in, C_12, C_M and the coils; rewrites doc/tune.txt
tune: netlist
	$(PYTHON) -m sweeps.tune > build/tune.txt
	mv build/tune.txt doc/tune.txt
	cat doc/tune.txt

pfsf: netlist
	$(PYTHON) -m sweeps.pfsf > build/pfsf-sweep.txt
	mv build/pfsf-sweep.txt doc/pfsf-sweep.txt
	cat doc/pfsf-sweep.txt

# pytest, then the whole sign-off of the drawn core and of the LNA
test: core
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lna_core.toml | tee build/signoff-lna_core.log
	signoff run $(CONFIG) | tee build/signoff-lna.log
	tail -n 1 build/signoff-lna_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	tail -n 1 build/signoff-lna.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

run: core
	signoff run $(CONFIG)

clean:
	rm -rf build

# drawn core
MAGIC_IHP := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: core core-layout core-png

core-layout:
	mkdir -p build/layout
	$(MAGIC_IHP) layout/lna_core.tcl < /dev/null > build/layout/lna_core.log 2>&1 || true
	grep -q '^lna_core written$$' build/layout/lna_core.log || { tail -n 20 build/layout/lna_core.log; exit 1; }
	grep '^lna_core:' build/layout/lna_core.log
	klayout -b -r layout/extblock.py -rd gds=build/layout/lna_core.gds

core: netlist core-layout
	$(MAGIC_IHP) layout/drc.tcl < /dev/null > build/layout/drc.log 2>&1 || true
	grep '^DRC' build/layout/drc.log
	grep -q '^DRC clean' build/layout/drc.log
	signoff extract signoff/lna_core.toml lna_core

core-png: core-layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/lna_core.gds -rd png=build/layout/lna_core.png \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
	mv build/layout/lna_core.png doc/lna_core.png

# the p1db compression step against a 1 us hold at each of the 12 points
.PHONY: settled
settled: core
	$(PYTHON) -m sweeps.settled --netlist $(NETLIST) --out doc/settled-compression.txt --build build/settled

# the model bench at typical: block simulations, the model and the transistors side by side
model: netlist core-layout
	signoff sim $(CONFIG) model --corner typ --out build/model
	$(PYTHON) -m model.report build/model/spec/model/typ/model.json

# S21 and NF over frequency at each corner, IIP3 at the 12 points, PFSF values and the compression curve
record: core
	$(PYTHON) -m model.record --netlist $(NETLIST) --out doc/record --build build/record

# from the last signoff run of the LNA and the record
datasheet:
	$(PYTHON) -m datasheet
