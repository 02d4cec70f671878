#!/bin/sh
# Generate the kit raw and listing cases
set -eu

here=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: raw_kit_generate.sh OUTPUT_FOLDER}
mkdir -p "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# run the deck in a scratch folder with the kit's ngspice setup
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
echo 'set num_threads=1' >> "$work/.spiceinit"
cp "$here/raw_kit_deck.cir" "$work/"
echo "running ngspice on raw_kit_deck.cir in $work"
(cd "$work" && PDK=ihp-sg13g2 ngspice -b raw_kit_deck.cir > ngspice.log 2>&1)

# keep the three outputs
for name in raw_kit_bin.raw raw_kit_ascii.raw listing_kit.txt; do
    cp "$work/$name" "$out/$name"
    echo "wrote $out/$name"
done
