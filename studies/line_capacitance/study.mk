.PHONY: study-line_capacitance
study-line_capacitance: $(VENV)
	$(PYTHON) -m studies.line_capacitance.run
