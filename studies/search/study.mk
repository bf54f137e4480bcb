.PHONY: study-search
# the search itself is 'make size'; this keeps its report and the summary of every journal given in JOURNALS
JOURNALS ?= $(wildcard build/search/tia-*.journal)
study-search: $(VENV)
	cp $$(ls -t build/search/tia-*_report.txt | head -n 1) studies/search/results.txt
	$(PYTHON) -m studies.search.attempts $(JOURNALS)
