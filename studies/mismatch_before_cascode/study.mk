.PHONY: study-mismatch_before_cascode
study-mismatch_before_cascode: $(VENV)
	$(PYTHON) -m studies.mismatch_before_cascode.run
