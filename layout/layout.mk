# OTA layout: drawing, own rule measurements, picture, and its own sign-off run

PDK_ROOT ?= /opt/pdk
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
OTA_GDS := build/layout/piewake_ota.gds

layout-gds: $(OTA_GDS)

$(OTA_GDS): layout/piewake_ota.py spice/piewake_ota.spice
	@mkdir -p build/layout
	$(KLAYOUT_RUN) layout/piewake_ota.py -rd out=$@

layout-rules: $(OTA_GDS)
	python3 layout/rules.py $(OTA_GDS)

doc/piewake_ota_layout.png: $(OTA_GDS) layout/picture.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_RUN) layout/picture.py -rd gds=$(OTA_GDS) -rd png=$@

layout: layout-rules doc/piewake_ota_layout.png
	$(SIGNOFF) run signoff/piewake_ota.toml
