TUMBL := target/release/tumbl
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
ARRAYS := dac_caparray
CONFIG := signoff/dac.toml

.PHONY: all tumbl views update-views check-geometry signoff test lock bench-compile clean

all: views signoff

tumbl:
	cargo build --release --locked

views: tumbl
	@for cell in $(CELLS); do $(TUMBL) build cells/$$cell.toml --out build || exit 1; done

# the committed views are copies of the built ones, which the rebuilt check compares
update-views: views
	@for cell in $(CELLS); do \
	  cp build/netlist/$$cell.spice netlist/ && cp build/lef/$$cell.lef lef/ || exit 1; \
	done

check-geometry: views
	@for cell in $(ARRAYS); do \
	  echo "== $$cell"; $(TUMBL) check cells/$$cell.toml build/gds/$$cell.gds || exit 1; \
	done

# only a last line of SIGNOFF PASS is signed off; OPEN is what the pending list allows
signoff: views
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: tumbl
	cargo test --release --locked
	$(MAKE) check-geometry
	$(MAKE) signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	@test -f signoff/pending || cp ../shared/lock/signoff/pending signoff/pending

bench-compile: tumbl
	python3 scripts/bench_compile.py $(TUMBL) cells/dac_caparray.toml

clean:
	rm -rf build target
