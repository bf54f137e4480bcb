.PHONY: study-search
# the search itself is 'make size'; this keeps its report and the summary of every journal given in JOURNALS
JOURNALS ?= build/search/tia.journal
study-search: $(VENV)
	cp build/search/tia_report.txt studies/search/results.txt
	$(PYTHON) -m studies.search.attempts $(JOURNALS)
