.PHONY: study-compensation study-compensation-schematic study-compensation-extracted

study-compensation: study-compensation-schematic study-compensation-extracted

study-compensation-schematic: $(VENV)
	$(PYTHON) -m studies.compensation.schematic --sweep cc_rz
	$(PYTHON) -m studies.compensation.schematic --sweep sizes

study-compensation-extracted: $(VENV)
	$(PYTHON) -m studies.compensation.extracted
