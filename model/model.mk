# Model at the three corners, in both ranges through the rows' at, then its records
MODEL_CORNERS := tt_1v20_27 ss_1v08_m20 ff_1v32_85
MODEL_OFFSET_SAMPLES ?= 8

model: build
	@mkdir -p build/model
	@status=0; for corner in $(MODEL_CORNERS); do \
		echo "$(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner"; \
		MODEL_OFFSET_SAMPLES=$(MODEL_OFFSET_SAMPLES) $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 \
			--out build/model/$$corner > build/model/$$corner.txt 2>&1 || status=1; \
		cat build/model/$$corner.txt; \
	done; \
	python3 model/records.py build/model doc/model_records.md || status=1; exit $$status
