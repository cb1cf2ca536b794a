#!/usr/bin/env bash
# Install what KEPT builds and runs with
set -euo pipefail

packages=(cmake g++ make ccache libboost-program-options-dev libboost-json-dev libboost-math-dev
          libeigen3-dev libgtest-dev python3 python3-sympy)

# Install the Debian packages that are missing
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "installing: ${missing[*]}"
    sudo=""
    [ "$(id -u)" -eq 0 ] || sudo="sudo"
    $sudo apt-get update -qq
    DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq "${missing[@]}"
else
    echo "Debian packages: all present"
fi

# Check the tools that no package here provides
status=0
for tool in ngspice sta yosys signoff; do
    if command -v "$tool" >/dev/null 2>&1; then
        echo "found $tool: $(command -v "$tool")"
    else
        echo "missing tool: $tool" >&2
        status=1
    fi
done
if ! ngspice --version 2>/dev/null | grep -q "ngspice-45"; then
    echo "ngspice 45 is needed; found: $(ngspice --version 2>&1 | grep -m1 ngspice- || echo none)" >&2
    status=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd" ]; then
    echo "PDK_ROOT must name the folder that holds sky130A" >&2
    status=1
fi
exit $status
