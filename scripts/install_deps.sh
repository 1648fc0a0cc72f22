#!/usr/bin/env bash
# Debian packages that unripple builds and runs with; ngspice, OpenSTA, Yosys, Magic,
# Icarus and signoff come with the machine
set -euo pipefail
packages="cmake g++ make ccache libcli11-dev nlohmann-json3-dev libssl-dev libeigen3-dev libgtest-dev python3 python3-matplotlib"
sudo=""
[ "$(id -u)" -eq 0 ] || sudo="sudo"
export DEBIAN_FRONTEND=noninteractive
$sudo apt-get update -q
$sudo apt-get install -y -q --no-install-recommends $packages
for tool in ngspice sta yosys iverilog vvp signoff; do
  command -v $tool > /dev/null || { echo "install_deps: $tool is not on PATH; it must come with the machine"; exit 1; }
done
