# Makefile without a checks target, for tests/pending_test.sh
sample: build
	$(KELD) characterise --sample
