# ---------------------------------------------------------------------------
# Makefile    stand-in for ORFS that copies a case's reports
# ---------------------------------------------------------------------------
# FAKE_CASE names the case folder to copy, or a folder named fail for a failing flow.

REPORTS := $(WORK_HOME)/reports/ihp-sg13g2/trim_controller/base
LOGS    := $(WORK_HOME)/logs/ihp-sg13g2/trim_controller/base

finish:
	@test -n "$(FAKE_CASE)" && test -n "$(WORK_HOME)" && test -n "$(NUM_CORES)"
	@if [ "$(notdir $(FAKE_CASE))" = fail ]; then echo "[ERROR GRT-0116] stand-in failure"; exit 2; fi
	@mkdir -p $(REPORTS) $(LOGS)
	@for file in $(FAKE_CASE)/*.rpt; do [ -f "$$file" ] && cp "$$file" $(REPORTS)/; done; true
	@for file in $(FAKE_CASE)/*.json; do [ -f "$$file" ] && cp "$$file" $(LOGS)/; done; true
