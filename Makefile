CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/dunkar.sim.sparam/spec/sparam/tt

.PHONY: all sparam unit signoff test table clean

all: doc/sparam_tt.png

sparam:
	signoff sim signoff/dunkar.toml sparam --corner tt

doc/sparam_tt.png: sparam doc/plot_sparam.py
	python3 doc/plot_sparam.py $(SIM)/sparam.txt $@

unit:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

table:
	python3 trim/make_table.py

clean:
	rm -rf build
