.PHONY: study-large_signal
study-large_signal: $(VENV) layout
	$(PYTHON) -m studies.large_signal.run
