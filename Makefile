CONFIG := signoff/rutin.toml
CORNER ?= tt
SIM := signoff sim $(CONFIG)

.PHONY: typ corners core model datasheet test signoff clean

typ:
	$(SIM) ac --corner $(CORNER) --samples 0
	$(SIM) twotone --corner $(CORNER) --samples 0

test:
	python3 -m pytest -q tests

signoff:
	signoff run -j $$(nproc) $(CONFIG)

corners core model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"
	@exit 1

clean:
	rm -rf build spec
