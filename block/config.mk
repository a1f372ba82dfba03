# ifguard wave 1 block for OpenROAD-flow-scripts; make block passes PLATFORM_DIR, WORK_HOME, NUM_CORES and OR_SEED
export DESIGN_NAME = ifg_block
export DESIGN_NICKNAME = ifg_block
export PLATFORM = ifguard-sg13g2

export VERILOG_FILES = $(IFGUARD_ROOT)/block/ifg_block.v
export SDC_FILE = $(IFGUARD_ROOT)/block/ifg_block.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export SYNTH_HIERARCHICAL = 0
