.PHONY: study-output_load
study-output_load: $(VENV) layout
	$(PYTHON) -m studies.output_load.run
