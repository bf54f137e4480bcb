.PHONY: study-nulling_resistor
study-nulling_resistor: $(VENV)
	$(PYTHON) -m studies.nulling_resistor.run
