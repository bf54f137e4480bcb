.PHONY: study-resistor_mismatch
study-resistor_mismatch: $(VENV)
	$(PYTHON) -m studies.resistor_mismatch.run
