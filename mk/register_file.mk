# Standard-cell register file of the same size, for the datasheet's area table

RF_DIR := build/register_file
RF_REPORT := $(RF_DIR)/logs/ihp-sg13g2/register_file/base/6_report.json

# place and route it in the kit's flow on one thread and print its areas
# Outside CI, a few minutes; the figures go into the datasheet with the run's name.
.PHONY: register-file
register-file:
	rm -rf $(RF_DIR)
	mkdir -p $(RF_DIR)
	@echo "register-file: running the flow in $(RF_DIR), log in $(RF_DIR)/orfs.log"
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/register_file/config.mk) WORK_HOME=$(abspath $(RF_DIR)) \
	  RF_ROOT=$(CURDIR) NUM_CORES=1 finish > $(RF_DIR)/orfs.log 2>&1 || { tail -n 30 $(RF_DIR)/orfs.log; exit 1; }
	$(PYTHON) -c "import json, sys; r = json.load(open(sys.argv[1])); \
	  [print(f'register-file: {key} = {r[\"finish__design__\" + key]}') for key in \
	  ('instance__area__stdcell', 'core__area', 'die__area', 'instance__utilization')]" $(RF_REPORT) | tee $(RF_DIR)/area.txt
