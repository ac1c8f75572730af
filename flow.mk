# =============================================================================
# flow.mk  Decoder placed and routed by the OpenROAD flow
# =============================================================================
FLOW_HOME    ?= /opt/orfs/flow
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/gain_control/base
FLOW_GDS     := $(FLOW_RESULTS)/6_final.gds
FLOW_CORES   ?= 2

ORFS = $(MAKE) --no-print-directory -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
  FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
  WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) \
  $(if $(FLOW_NETLIST),FLOW_NETLIST=$(abspath $(FLOW_NETLIST)))

.PHONY: flow

# ---- one fresh run from the gate netlist ----
# The run folder is cleared first because the flow's own make does not see
# edits to flow/config.mk.
flow: build/netlists/gain_control.spice
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(ORFS) finish
	@test -s $(FLOW_GDS) || (echo "error: the flow wrote no $(FLOW_GDS)"; exit 1)
