#!/usr/bin/env bash
# Install the build and test dependencies on a fresh Debian machine
set -euo pipefail

packages=(cmake g++ ccache make libeigen3-dev libgtest-dev libcli11-dev rsync patch)
missing=()
for package in "${packages[@]}"; do
  dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}" >/dev/null
fi

# EDA tools and the kit come with the machine image, not from apt
for tool in ngspice sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
: "${PDK_ROOT:?setup: PDK_ROOT is not set}"
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd" ] || { echo "setup: sky130A not found under $PDK_ROOT" >&2; exit 1; }
echo "setup: done"
