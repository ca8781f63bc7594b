#!/usr/bin/env bash
set -euo pipefail

# command, then the Debian package that provides it (- for none)
tools=(
    "ngspice ngspice"
    "klayout klayout"
    "magic magic"
    "netgen netgen-lvs"
    "signoff -"
)

missing=()
for entry in "${tools[@]}"; do
    read -r command package <<<"$entry"
    command -v "$command" >/dev/null || missing+=("$entry")
done
[ ${#missing[@]} -eq 0 ] && exit 0

# install what Debian has
if [ "$(id -u)" -ne 0 ] || ! command -v apt-get >/dev/null; then
    echo "setup_tools: missing: ${missing[*]%% *}, and apt-get cannot be run here as root" >&2
    exit 1
fi

apt-get update -qq
packages=()
for entry in "${missing[@]}"; do
    read -r command package <<<"$entry"
    [ "$package" = - ] && continue
    candidate=$(apt-cache policy "$package" 2>/dev/null | awk '/Candidate:/ { print $2 }')
    if [ -n "$candidate" ] && [ "$candidate" != "(none)" ]; then
        packages+=("$package")
    fi
done
if [ ${#packages[@]} -gt 0 ]; then
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${packages[@]}"
fi

# Debian names the LVS netgen netgen-lvs, because netgen is a mesh generator there
if ! command -v netgen >/dev/null && [ -x /usr/bin/netgen-lvs ] && [ ! -e /usr/local/bin/netgen ]; then
    ln -s /usr/bin/netgen-lvs /usr/local/bin/netgen
fi

failed=0
for entry in "${missing[@]}"; do
    read -r command package <<<"$entry"
    command -v "$command" >/dev/null && continue
    failed=1
    case $command in
        signoff) echo "setup_tools: signoff not found, it is part of the machine (/usr/local/bin/signoff) and no package provides it" >&2 ;;
        *) echo "setup_tools: $command not found, and Debian package $package cannot be installed here" >&2 ;;
    esac
done
exit $failed
