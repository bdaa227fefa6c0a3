#!/usr/bin/env bash
# installs the Debian packages that the build and the tests use, where any is missing
set -euo pipefail
packages=(cmake g++ make libeigen3-dev libboost-dev libboost-iostreams-dev libboost-math-dev libgtest-dev
          libtomlplusplus-dev libssl-dev zlib1g-dev libcli11-dev)
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ] || [ "${1:-}" = "--update" ]; then
  sudo=""
  [ "$(id -u)" -eq 0 ] || sudo="sudo"
  $sudo apt-get update -qq
  if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq --no-install-recommends "${missing[@]}" > /dev/null
  fi
fi
for tool in ngspice magic sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
