.PHONY: study-review_margins
study-review_margins: $(VENV) layout
	$(PYTHON) -m studies.review_margins.run
