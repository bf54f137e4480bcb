.PHONY: study-supply_and_reference
study-supply_and_reference: $(VENV)
	$(PYTHON) -m studies.supply_and_reference.run
