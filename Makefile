# pinstack: benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/pinstack.toml
BENCH ?= ac
CORNER ?= tt

.PHONY: setup test signoff check sim lock docs clean

setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the open items are printed after the verdict, whatever it is
signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

# one bench at one corner while designing, e.g. make sim BENCH=p1db CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

docs:
	$(PYTHON) doc/make_docs.py

clean:
	rm -rf build spec
