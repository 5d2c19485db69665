# make: the whole mixer at one corner; make check: what CI runs
CORNER ?= tt
KIT ?= ihp-sg13g2
CONFIG := signoff/mixer.toml
CORNERS := tt ss_cold ff_hot ss_hot

# refuse a wrong name before anything runs, so nothing is left half written
ifneq ($(KIT),ihp-sg13g2)
$(error KIT=$(KIT) is not a kit of this design, which is built on ihp-sg13g2 only)
endif
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error CORNER=$(CORNER) is not a corner of $(CONFIG); use one of: $(CORNERS))
endif

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE_GDS := build/gds/core.gds

FIGURES := conversion ifbw offset stress noise compression s11
BLOCKS := blk_lo_buffer blk_ef_out blk_bias blk_lpeak blk_ifnode blk_rf_match dc_point

.PHONY: all figures devices blocks offset-long crossings model-records image-records twotone-record datasheet test check layout layout-png
all: figures

# the drawn core; GDS is built, never committed
layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py
	$(KLAYOUT) -r layout/core.py

# doc/core_layout.png is committed; this target remakes it
layout-png: $(CORE_GDS)
	$(KLAYOUT) -r layout/plot.py

figures:
	signoff sim $(CONFIG) $(FIGURES) --corner $(CORNER)

devices:
	signoff sim $(CONFIG) dev_nmos_ft --corner $(CORNER) --at temp=27,85
	signoff sim $(CONFIG) dev_hbt_ft --corner $(CORNER) --at temp=27,85 --at nx=1,2,3
	signoff sim $(CONFIG) dev_follower --corner $(CORNER) --at temp=27,85

blocks:
	signoff sim $(CONFIG) $(BLOCKS) --corner $(CORNER)

# 200 mismatch samples of the offset bench at CORNER, too long for CI; the table and the values
# of every sample stay in build/offset-long/CORNER/spec
JOBS ?= 2
offset-long:
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples 200 -j $(JOBS) --out build/offset-long/$(CORNER)

# every block bench and row bench once at the corner crossings, never in CI; the figures and
# signoff's verdicts go to doc/crossings.md, and the runs stay in build/crossings
crossings:
	tclsh crossings/run.tcl build/crossings
	tclsh crossings/report.tcl build/crossings doc/crossings.md

# the fitted model swept from -40 to 0 dBm and its IF response against the transistors', at
# every corner, too long for CI; the tables go to doc/model-records.md, the data to build/records
RECORDS := build/records
model-records:
	rm -rf $(RECORDS)
	signoff sim $(CONFIG) model compression -j $(JOBS) --out $(RECORDS)/sim
	tclsh benches/model/records.tcl $(RECORDS) doc/model-records.md

# two tones 50 MHz apart on the whole mixer and on the model fitted at each corner, too long for
# CI; the IIP3 table goes to doc/iip3.md and the runs stay in build/twotone
TWOTONE := build/twotone
twotone-record: $(CORE_GDS)
	rm -rf $(TWOTONE)
	signoff sim $(CONFIG) model twotone -j 2 --out $(TWOTONE)/sim
	tclsh benches/model/iip3.tcl $(TWOTONE) doc/iip3.md

# the image-reject mixer's model swept over the band at every corner, fitted by model_modes, which
# also compares it with the transistors there; the tables go to doc/image-records.md, the data
# to build/image-records/image.dat. A missed row of model_modes still leaves its models, and the
# generator stops on a corner that left none.
IMAGE_RECORDS := build/image-records
image-records: $(CORE_GDS)
	rm -rf $(IMAGE_RECORDS)
	-signoff sim signoff/mixer_ir.toml model_modes -j $(JOBS) --out $(IMAGE_RECORDS)/sim
	tclsh benches/model/image_records.tcl $(IMAGE_RECORDS) doc/image-records.md

# the datasheet's tables from the last signoff runs and its plots from the records (each made
# first if missing); gnuplot is Debian's gnuplot-nox, installed here, and the layout is KLayout's
datasheet: layout-png
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	test -f build/signoff/mixer/report.json -a -f build/signoff/core/report.json -a -f build/signoff/mixer_iq/report.json -a -f build/signoff/mixer_ir/report.json || $(MAKE) check
	test -f $(RECORDS)/done || $(MAKE) model-records
	test -f $(IMAGE_RECORDS)/transistors.dat || $(MAKE) image-records
	tclsh doc/datasheet_rows.tcl doc/datasheet.md
	gnuplot -e "records='$(RECORDS)'" doc/plots/gain.gp
	gnuplot -e "records='$(RECORDS)'" doc/plots/ifresp.gp
	gnuplot -e "records='$(IMAGE_RECORDS)'" doc/plots/image.gp

test:
	tclsh tests/all.tcl

# The configurations run side by side, so that one run's single long jobs and its fault reruns
# fill the cores that the others leave idle; each log is printed whole once all have ended,
# with its wall time, and any failed run fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: test layout
	@mkdir -p build/check; rm -f build/check/*.log build/check/*.status
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/check/$$name.log 2>&1; status=$$?; \
	    echo "$$status $$(( $$(date +%s) - start ))" > build/check/$$name.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/check/$$name.log; \
	  if [ -f build/check/$$name.status ]; then read status seconds < build/check/$$name.status; \
	  else status=1; seconds=unknown; fi; \
	  echo "== $$config took $$seconds s, exit status $$status"; [ "$$status" = 0 ] || failed=1; \
	done; exit $$failed
