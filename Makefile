CONFIG := signoff/lna.toml
BENCHES := sp nf tempco tone p1db powerup
CORNER ?= typ
NETLIST ?= build/xschem/lna_core.spice
JOBS ?= 2
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1'
PYTHON ?= python3

.PHONY: netlist typ corners crossings pfsf test run clean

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

crossings: $(NETLIST)
	$(PYTHON) -m sweeps.crossings --netlist $(NETLIST)

pfsf: netlist
	$(PYTHON) -m sweeps.pfsf > build/pfsf-sweep.txt
	mv build/pfsf-sweep.txt doc/pfsf-sweep.txt
	cat doc/pfsf-sweep.txt

test: netlist
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) | tee build/signoff-run.log
	tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

run: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
