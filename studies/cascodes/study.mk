.PHONY: study-cascodes

study-cascodes: $(VENV)
	$(PYTHON) -m studies.cascodes.run
