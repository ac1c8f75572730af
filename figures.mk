# =============================================================================
# figures.mk  Datasheet plots from the corner and function runs
# =============================================================================
FIGURES      := doc/figures
FIGURE_RUNS  := build/figures
FIGURE_CORES ?= 2

comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: figures

# ---- corners, start-up and models for doc/figures ----
figures: netlists layouts flow
	@mkdir -p $(FIGURE_RUNS) $(FIGURES)
	# A missed row (start-up is on the pending list) still leaves its run's
	# files, so the plots are drawn; a run that left no files stops the plotter.
	signoff sim $(CONFIG) sp_lb sp_hb --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --samples 0 -j $(FIGURE_CORES) --out $(FIGURE_RUNS)/sp \
	  || echo "note: the sp runs missed rows; their plots are drawn all the same"
	signoff sim $(CONFIG) function --corner typ --samples 0 -j $(FIGURE_CORES) \
	  --out $(FIGURE_RUNS)/function \
	  || echo "note: the function run missed rows; its plot is drawn all the same"
	signoff sim $(CONFIG) steps_lb steps_hb --corner typ --samples 0 -j $(FIGURE_CORES) \
	  --out $(FIGURE_RUNS)/steps \
	  || echo "note: the steps runs missed rows; their plots are drawn all the same"

	$(PYTHON) -m benches.datasheet corners $(FIGURE_RUNS)/sp/spec lb $(FIGURES)/sp_lb_corners.png
	$(PYTHON) -m benches.datasheet corners $(FIGURE_RUNS)/sp/spec hb $(FIGURES)/sp_hb_corners.png
	$(PYTHON) -m benches.datasheet startup $(FIGURE_RUNS)/function/spec/function/typ typ \
	  $(FIGURES)/startup_typ.png
	for band in lb hb; do \
	  $(PYTHON) -m benches.datasheet steps $(FIGURE_RUNS)/steps/spec/steps_$$band/typ $$band typ \
	    $(FIGURES)/steps_$${band}_typ.png || exit 1; \
	done

	for gds in $(LAYOUTS); do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=$$gds \
	    -rd png=$(FIGURES)/layout_$$(basename $$gds .gds).png -r layout/gds_png.py || exit 1; \
	done
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=$(FLOW_GDS) \
	  -rd png=$(FIGURES)/layout_gain_control.png -r layout/gds_png.py

	$(MAKE) --no-print-directory model BAND=lb CORNER=typ
	cp build/model/model_lb_s0_typ.png $(FIGURES)/model_lb_typ.png
	$(PYTHON) -m model.plot build/model/typ/spec/model/typ/model_hb_s0.txt \
	  "model and transistors, hb mode, state 0, typ corner, every cell extracted" \
	  $(FIGURES)/model_hb_typ.png
	$(MAKE) --no-print-directory model BAND=hb CORNER=slow STATE=8
	cp build/model/model_hb_s8_slow.png $(FIGURES)/model_hb_s8_slow.png
	@echo "plots in $(FIGURES)"
