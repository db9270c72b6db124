CONFIG := signoff/rutin.toml
CORNER ?= tt
SIM := signoff sim $(CONFIG)

.PHONY: typ corners core model datasheet test signoff clean

# both benches run even when the first misses a row
typ:
	$(SIM) ac --corner $(CORNER) --samples 0; ac=$$?; \
	$(SIM) twotone --corner $(CORNER) --samples 0; twotone=$$?; \
	exit $$((ac | twotone))

test:
	python3 -m pytest -q tests

signoff:
	signoff run -j $$(nproc) $(CONFIG)

corners core model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"
	@exit 1

clean:
	rm -rf build spec
